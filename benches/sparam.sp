* sparam: S-parameters of the awake amplifier, 1 to 110 GHz, 50 ohm ports
.include awake.inc

vp1 p1s 0 dc 0 ac 1
rp1 p1s rfin 50
vp2 p2s 0 dc 0 ac 0
rp2 p2s rfout 50

.control
op
let vcb1 = v(xdut.vcb1)
let vcb2 = v(xdut.xcore.vcb2)
let vce_upper1 = v(xdut.c1) - v(xdut.mid1)
let vce_upper2 = v(xdut.c4) - v(xdut.xcore.mid2)
let vce_upper_max_v = vce_upper1
if vce_upper2 > vce_upper1
  let vce_upper_max_v = vce_upper2
end
print vcb1 vcb2 vce_upper1 vce_upper2 vce_upper_max_v

set wr_singlescale
set wr_vecnames
ac lin 219 1g 110g
alter vp1 acmag=0
alter vp2 acmag=1
ac lin 219 1g 110g
let s11 = 2*ac1.v(rfin) - 1
let s21 = 2*ac1.v(rfout)
let s12 = 2*ac2.v(rfin)
let s22 = 2*ac2.v(rfout) - 1
wrdata sparam.dat s11 s21 s12 s22
.endc
