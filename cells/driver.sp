* sikpa driver stage: npn13G2 cascode, about 12 mA
.subckt driver b c vcb mid e vss

* lower devices, common emitter
* 10 emitters at 1.2 mA each sit near peak fT and give the driver room for 6 dBm into the interstage.
* The kit spreads every npn13G2's area by 10 % (one sigma) whatever its Nx, so the 10 emitters are
* ten separate devices, which cuts the stage's part of the current spread to a third of one device's.
xq1a mid b e vss npn13G2 Nx=1
xq1b mid b e vss npn13G2 Nx=1
xq1c mid b e vss npn13G2 Nx=1
xq1d mid b e vss npn13G2 Nx=1
xq1e mid b e vss npn13G2 Nx=1
xq1f mid b e vss npn13G2 Nx=1
xq1g mid b e vss npn13G2 Nx=1
xq1h mid b e vss npn13G2 Nx=1
xq1i mid b e vss npn13G2 Nx=1
xq1j mid b e vss npn13G2 Nx=1

* upper devices, common base
* Two of Nx=5 rather than one of Nx=10: extraction writes a group of emitters that share all three
* nets as one device whenever their count is an Nx of this cell, so no device here may be of Nx=10.
xq2a c vcb mid vss npn13G2 Nx=5
xq2b c vcb mid vss npn13G2 Nx=5

* at-device base bypass
* A small plate keeps the bypass capacitive up to 110 GHz; a larger one turns inductive and gives the
* common-base device a negative output resistance above 90 GHz. The 3 ohm stopper damps what is left.
xrg vcb gc vss rsil w=5u l=1u
xcg gc vss vss cap_rfcmim w=10.8u l=10.8u wfeed=5u

.ends driver
