* sikpa's supplies and bench reference, each with a real source impedance
vvcc vcc_in 0 {vdd}
rvcc vcc_in vcc 0.1
vvddl vddl 0 {vddl}
iref 0 iref dc 100u
rref iref 0 10meg
cref iref 0 1p

* Operating points skip the plain Newton solve, which from 0 V can end in a singular matrix or a
* NaN that every fallback then inherits, and start with gmin stepping. Where self-heated HBTs drop
* to zero current within one gmin step at 85 C, that step needs more than the default 50
* iterations, so each step gets 200.
.option noopiter itl2=200
