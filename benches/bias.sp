* bias: stage currents of the awake amplifier against their typical 12 mA and 24 mA
.include awake.inc

rp1 rfin 0 50
rp2 rfout 0 50

.control
op
let i1_ma = i(l.xdut.le1)*1000
let i2_ma = i(l.xdut.le3)*1000
let i1_err_pct = 100*abs(i1_ma/12 - 1)
let i2_err_pct = 100*abs(i2_ma/24 - 1)
print i1_ma i2_ma i1_err_pct i2_err_pct
.endc
