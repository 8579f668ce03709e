* ring: the awake amplifier kicked at the interstage and at both middle nodes, no carrier
.include awake.inc

rp1 rfin 0 50
rp2 rfout 0 50

* A growing or barely damped mode between the stages would still ring at the end of the run,
* whatever mu says, so each kick is a 20 ps current pulse straight into the node.
ikick_inter 0 xdut.xinter.n_is dc 0 pulse(0 2m 100p 5p 5p 20p 10)
ikick_mid1 0 xdut.mid1 dc 0 pulse(0 2m 100p 5p 5p 20p 10)
ikick_mid2 0 xdut.xcore.mid2 dc 0 pulse(0 2m 100p 5p 5p 20p 10)

.tran 0.2p 5n 0 0.5p
.meas tran out_early pp v(rfout) from=0.1n to=1.1n
.meas tran out_late pp v(rfout) from=4n to=5n
.meas tran inter_early pp v(xdut.b3) from=0.1n to=1.1n
.meas tran inter_late pp v(xdut.b3) from=4n to=5n
.meas tran ring_ratio param='max(out_late/out_early, inter_late/inter_early)'
