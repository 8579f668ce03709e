* sikpa output stage: npn13G2 cascode, six lower and six upper devices of Nx=5, about 22 mA
.subckt output_stage b c vcb mid e vss

* lower devices, common emitter
* At 60 GHz the stage's transconductance saturates with current, so its compression at the 6 dBm
* point follows the quiescent current, and the low base feed lets the average current rise with the
* drive. The kit spreads each npn13G2's area by 10 % whatever its Nx, and the area scales a device's
* own emitter resistance with its current, so only a resistor outside the device holds it to its
* share: each emitter has its own rsil ballast of about 30 mV.
xq3a mid b ea vss npn13G2 Nx=5
xq3b mid b eb vss npn13G2 Nx=5
xq3c mid b ec vss npn13G2 Nx=5
xq3d mid b ed vss npn13G2 Nx=5
xq3e mid b ee vss npn13G2 Nx=5
xq3f mid b ef vss npn13G2 Nx=5
xrea ea e vss rsil w=3u l=2.2u
xreb eb e vss rsil w=3u l=2.2u
xrec ec e vss rsil w=3u l=2.2u
xred ed e vss rsil w=3u l=2.2u
xree ee e vss rsil w=3u l=2.2u
xref ef e vss rsil w=3u l=2.2u

* upper devices, common base
* Six devices rather than three of Nx=10, so the collector capacitance, which follows each device's
* area draw, spreads by 4.1 % rather than 5.8 %, and the output match with it.
xq4a c vcb mid vss npn13G2 Nx=5
xq4b c vcb mid vss npn13G2 Nx=5
xq4c c vcb mid vss npn13G2 Nx=5
xq4d c vcb mid vss npn13G2 Nx=5
xq4e c vcb mid vss npn13G2 Nx=5
xq4f c vcb mid vss npn13G2 Nx=5

* at-device base bypass, one for each pair of upper devices
* 10 um plates stay capacitive to 110 GHz; the 8 ohm stoppers are 2.7 ohm for the three in parallel
xrga vcb ra vss rsil w=2u l=1u
xrgb vcb rb vss rsil w=2u l=1u
xrgc vcb rc vss rsil w=2u l=1u
xcga ra vss vss cap_rfcmim w=10u l=10u wfeed=5u
xcgb rb vss vss cap_rfcmim w=10u l=10u wfeed=5u
xcgc rc vss vss cap_rfcmim w=10u l=10u wfeed=5u
.ends output_stage
