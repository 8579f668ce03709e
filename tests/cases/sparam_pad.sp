* sparam deck example: 10 dB T pad with 10 fF at port 2 between 50 ohm ports
vp1 s1 0 dc 0 ac 1
rs1 s1 p1 50
r1 p1 mid 26
r2 mid 0 35
r3 mid p2 26
c2 p2 0 10f
rs2 p2 s2 50
vp2 s2 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac lin 219 1g 110g
alter vp1 acmag=0
alter vp2 acmag=1
ac lin 219 1g 110g
let s11 = 2*ac1.v(p1) - 1
let s21 = 2*ac1.v(p2)
let s12 = 2*ac2.v(p1)
let s22 = 2*ac2.v(p2) - 1
wrdata sparam.dat s11 s21 s12 s22
.endc
.end
