* sikpa's supplies and bench reference, each with a real source impedance
vvcc vcc_in 0 {vdd}
rvcc vcc_in vcc 0.1
vvddl vddl 0 {vddl}
iref 0 iref dc 100u
rref iref 0 10meg
cref iref 0 1p
