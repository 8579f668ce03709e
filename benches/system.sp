* system: the amplifier woken by its sequencer, then a small 60 GHz carrier from READY
.include sequenced.inc

* RST_N low for three cycles, asleep 30 ns more, EN 1 ns after the 60 ns clock edge
vrst rst_src 0 pwl(0 0 25n 0 25.1n {vddl})
ven en_src 0 pwl(0 0 61n 0 61.1n {vddl})

* The carrier's envelope follows READY's own edge. READY is due at 150.1 ns, and the run ends
* 3 ns after it; the post script fails the run if READY comes later than that allows.
.param amp=0.02
brf rfsrc 0 v={amp}*sin(376.99111843e9*time)*min(1, max(0, v(ready)/{vddl}))
rsrc rfsrc rfin 50
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
save v(rfsrc) v(rfout) v(ready) v(en)
* No maximum step is given, because ngspice would hold it through the whole run and the carrier
* only runs in the last 3 ns. The clock and the bridges put breakpoints through the wake, and from
* READY on the carrier holds the step down through the truncation error. The post script fails a
* run with any step after READY longer than an eighth of a period.
tran 3n 153.2n
wrdata system.dat v(rfsrc) v(rfout) v(ready) v(en)
.endc
