* dcpower: DC power of the awake amplifier from VCC and VDDL, taken from a transient
.include awake.inc

rp1 rfin 0 50
rp2 rfout 0 50

.tran 20p 20n
.meas tran ivcc avg i(vvcc) from=10n to=20n
.meas tran ivddl avg i(vvddl) from=10n to=20n
.meas tran p_dc_mw param='-1000*(ivcc*vdd + ivddl*vddl)'
