* sikpa output stage: npn13G2 cascode, six lower devices of Nx=5 under three upper of Nx=10, about 24 mA
.subckt output_stage b c vcb mid e vss

* lower devices, common emitter
* 30 emitters at 0.8 mA each, split six ways. The kit spreads every npn13G2's area by 10 %
* whatever its Nx, so six devices halve the stage's share of the current spread against three.
xq3a mid b e vss npn13G2 Nx=5
xq3b mid b e vss npn13G2 Nx=5
xq3c mid b e vss npn13G2 Nx=5
xq3d mid b e vss npn13G2 Nx=5
xq3e mid b e vss npn13G2 Nx=5
xq3f mid b e vss npn13G2 Nx=5

* upper devices, common base
xq4a c vcb mid vss npn13G2 Nx=10
xq4b c vcb mid vss npn13G2 Nx=10
xq4c c vcb mid vss npn13G2 Nx=10

* at-device base bypass, one a device
* 10 um plates stay capacitive to 110 GHz; the 8 ohm stoppers are 2.7 ohm for the three in parallel
xrga vcb ra vss rsil w=2u l=1u
xrgb vcb rb vss rsil w=2u l=1u
xrgc vcb rc vss rsil w=2u l=1u
xcga ra vss vss cap_rfcmim w=10u l=10u wfeed=5u
xcgb rb vss vss cap_rfcmim w=10u l=10u wfeed=5u
xcgc rc vss vss cap_rfcmim w=10u l=10u wfeed=5u
.ends output_stage
