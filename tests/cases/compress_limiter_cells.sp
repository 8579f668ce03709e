* soft limiter standing in for the amplifier in the compress command test
.subckt compress_limiter in out
rser in out 10
d1 out 0 dlim
d2 0 out dlim
.model dlim d is=1e-12 n=1 rs=4 cjo=0 tt=0
.ends compress_limiter
