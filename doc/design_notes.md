# Design notes

Failures met while designing sikpa, each with its cause and the fix now in the design. The notes
up to "Sequencer asleep current" and "Co-simulation path lowered" come from the schematic, before
the core was drawn; the later ones say whether the core was a schematic or extracted. Runs named
only by bench and corner are `signoff sim` runs of that bench. "Full run" means `signoff run signoff/sikpa.toml` as CI runs it. "Ideal-bias
run" means an early exploration deck of the RF path with ideal bias sources in place of the mirror
and the cascode-base bias; those decks were scratch files and are not kept. A block harness is the
block's own scratch deck with the stages modelled as loads, also not kept.

## Driver compressed at slow
At slow the gain dropped 1.19 dB at 6 dBm out, with the driver's current swinging from 1.4 to 23 mA
around its 12 mA (ideal-bias run). The interstage had been tuned for gain alone and put a series line between the DC
block and the output stage base, so the driver saw about 42 ohm in parallel with 28 pH: most of its
current was reactive. The fix turns the interstage round: a shorted stub at the driver collector, a
0.2 pF DC block straight onto the output stage base, and only a 20 um line after it. The driver now
sees a nearly resistive load, and the drop at 6 dBm is 0.84 dB at slow (compress bench, full run).

## mu barely above 1 below the band
With plain shorted stubs mu sat at 1.02 near 25 GHz at every corner (ideal-bias run). The amplifier is nearly
unilateral, so mu is close to 1/|S22|, and the shorted stubs made the output almost lossless there.
Each supply stub now ends in a cap_rfcmim that resonates near 60 GHz plus a 2 ohm rsil feed to VCC,
which puts loss in the stub below the band. mu is now 1.08 or more at every corner, limited at 1 GHz
where the ports are passive (sparam bench, full run).

## Upper-base bypass turned inductive
A 25 um cap_rfcmim at the upper base resonates below 90 GHz. Above that the base is inductive and the
common-base device shows a negative output resistance (about -1.7 ohm at 110 GHz in series form, from
an .ac run of the output stage alone with ideal bias, not kept). The bypass plates are now 10 um, which stay capacitive to
110 GHz, behind 3 to 8 ohm rsil stoppers.

## Stage currents spread with mismatch
Over 8 mismatch samples the driver current reached 13.4% above its typical 12 mA (bias bench under
`signoff sim`). The kit gives
every npn13G2 instance a 10% area spread whatever its Nx, so one Nx=1 reference against one Nx=10
driver device has a ratio spread near 14%. The driver's lower device is now two Nx=5 devices, each
reference is two Nx=1 devices, and the output stage ballast went from 2.2 to 4.4 kohm (with its
reference base resistor scaled to match). The worst of the 8 samples is now 6.1% (driver) and 4.8%
(output stage), from the bias bench in the full run.

## Input match moved with the real mirror
The input match was first tuned with ideal bias sources. The mirror's ballast and the split driver
moved the driver's input, and |S11| rose to -8.8 dB at slow_cold (sparam bench under `signoff run`). Retuning the pad stub, the series
line and the DC block (473 um, 158 um and a 34 um plate) brought the worst |S11| to -12.2 dB
(full run).

## Cascode base stepped when the stage came on
With a plain PMOS follower the cascode base jumped 28 to 70 mV when the upper base current came on,
beyond the 30 mV allowed at the bias_en edge. The follower's current is now pinned at 100 uA and an
NMOS shunt takes the rest of the pull-up (block harness of the cascode-base bias). A fast base
pull-down also dragged the middle node down at shutdown and put 1.53 V on an upper device that still
carried displacement current, so the pull-down now ramps over about 15 ns.

## Sequencer asleep current
Two synchroniser flops on the free-running clock drew 5.38 uA from VDDL at fast, 85 C (a scratch
deck of the gate netlist alone, not kept), more than the
whole macro's limit. Every flop now sits behind one sg13g2_lgcp_1 gate enabled by EN or by any state
still in motion, and the same deck gives 1.67 uA. The whole macro asleep, with this gate netlist on
the kit's transistor-level cells, draws 1.71 uA (pdown bench, full run).
Most of what is left is the clock gate's own inverters.

## Co-simulation path lowered
ngspice lowers the case of the path in a d_cosim sim_args list, and a missing file only gives a
warning, after which every output stays at 0 V. The command benches link the compiled sequencer into
their run folder under a lower-case name and fail on that warning.

## Middle node lagged the cascode base at a hot crossing
With ff devices at 1.9 V and 85 C (bcs passives), the driver's upper device conducted at 1.706 V
collector-emitter while waking (wake bench on the schematic, fast corner with vdd 1.9 and temp 85).
The middle node was precharged only from the one-Vbe node, which charges its 1 pF hold capacitor at
about 0.3 mA, so it trailed the boosted cascode base: vbe was 0.06 V while vcb1 was already 0.52 V.
A small NMOS follower on the boost line now lifts each middle node to about VCC - 1 V as the base
starts to rise, and the same run gives 1.182 V. The 15 kohm resistors stay, to hold the middle nodes
while the bases fall. In the extracted layout the wiring between mid1 and vcb1 also carries the
middle node up, so a copy without the followers gave 1.18 V there and 1.73 V on the schematic. We
keep the followers rather than lean on that coupling. The own row vce_conducting_hot_low holds this
crossing in CI.

## The driver's wake waited on the copy line
The driver current came within 5% of its settled value only 85 to 96 ns after EN (wake bench, the
four CI corners). The reference copy line, 39 copies of 40 um2 gates fed from 200 uA, took about
45 ns to settle, so ref1 rose only about 10 ns after bias_en, and the driver base then charged
through its 7.2 kohm ballast. The copy line now starts with cb_en (con) and its gate area is halved,
so the references are settled before bias_en. A wake kick then shorts the top of the driver's
ballast and of its reference's base resistor in the same ratio for about 10 ns after bias_en. The
driver current now settles 61 to 67 ns after EN at the four corners and both hot and wcs crossings
(wake bench, schematic).

## References overshot when their copies came up early
With the copy line on from cb_en, ref2 rose to 1.43 V before its 82 kohm base resistor caught up,
and a reference device conducted at 1.739 V (wake bench at tt, schematic). A small cap_cmim across
each reference's base resistor carries the base with the collector and fixed it.

## Copy-line switch starved the copies at slow
A trial with the copy line at 400 uA through the old 4 um switch put cp_sink at 0.21 V, so the NMOS
copies went into triode and the driver current fell to 10.7 mA (bias bench at slow, schematic). The
switch is now 16 um wide and the copy line went back to 200 uA to save power.

## First kick pulse was too short at fast
With a 0.1 pF delay capacitor the kick lasted about 4.5 ns at fast, which left the driver base at
0.76 V, and the driver current settled 71.3 ns after EN (wake bench at fast, schematic). A 0.2 pF
capacitor and a lower tap on the ballast give 61.4 ns.

## Mismatch spread came from the HBT areas
Over 30 samples at tt (seed 7) the driver current reached 10.2% from its typical 12 mA (bias
bench, schematic). With only the HBT mismatch switched on, the spread over 100 samples was nearly
the whole of it (sigma 0.324 mA of 0.365 mA for the driver). The kit gives every npn13G2 a 10% area
spread whatever its Nx, so the driver's lower device is now ten Nx=1 devices and each reference three
Nx=1 devices. Over 100 samples 3 sigma is now 9.1% (driver) and 8.6% (output stage); the same 30
samples with seed 7 give 9.3% at most.

## Three references a stage nearly broke the power limit
The third reference device in each stage and a 400 uA copy line took the DC power to 90.09 mW over
8 samples (dcpower bench, schematic), above the 90 mW limit. A 200 uA copy line, narrower copies and
the driver trimmed back to 12.1 mA brought it to 88.13 mW.

## Layout: shared PCell variant drawn into
The first pd_switches drawing put its gate contacts into the shared PCell variant rather than into
the block, so every MOS variant grew and the block came out 200 x 191 um (`klayout -zz -r
layout/core.py`). Drawing into the parent cell brought it to 60 x 55 um.

## Layout: middle-node sheets not joined
The three middle-node Metal2 sheets of the output stage were first drawn per column and not joined,
and LVS found six npn13G2 in the layout against two merged devices in the schematic with two nets too
many (`signoff run signoff/sikpa_core.toml --only drc,lvs`). One Metal2 rail across the row fixed it.

## Layout: n-well ties too far apart
Taps every four copy units, placed after an end dummy, left some units more than 20 um from a tie,
and DRC failed LU.a at three places in bias_mirror. Taps between symmetric groups of units cleared it
and kept the array's common centroid.

## Layout: coupling onto the output stage bases
The first extraction of the output stage gave 20.5 fF from b to e and 11.9 fF from mid to vcb,
because the b bus ran under the emitter strap and a wide upper-base strap lay under the middle-node
sheet. Moving the b bus below the row, narrowing the emitter strap and keeping the upper base on its
bar gave 11.1 fF and 7.6 fF (`signoff extract signoff/sikpa_core.toml output_stage`).

## Driver compressed first
The first interstage (an 11.7 um DC block and a 100 um stub of 50 ohm) gave the driver a load of
12 - j7.5 ohm at 60 GHz at slow, a 16 ohm load line detuned by about 50 mS, so the 12 mA driver met
its current limit first. The driver-only sweep at slow gave 0.40 dB of driver compression at 6 dBm
out and a driver P1dB of -1.7 dBm into the interstage (`make driver-sweep` before the retune, with
the core as a schematic). An 8.2 um DC block and a 114 um stub of 30 ohm lift the load line to about
50 ohm. On the schematic core, compress at slow then gave a 0.58 dB drop and an OP1dB of 7.66 dBm.

## The extracted core detuned the matches
With the core's leaf blocks extracted, the output collector gained about 42 fF and the driver's input
was loaded too. |S11| rose to -7.75 dB at tt and -6.82 dB at fast, past the -8 dB limit, and the gain
peak moved to 56 to 58.5 GHz (sparam bench on the extracted core). A tuning that served both views
passed S11 in both but dropped OP1dB at slow to 4.67 dBm on the schematic, so the matches were tuned
again for the extracted core alone, which is the view that is signed off. The tuning used a 5-port of
the extracted core (b1, c1, b3, c4 and vcc) pulled from each corner's sparam deck, combined with the
line and MIM models, which agreed with the sparam bench within 0.04 dB.

## A retune for S11 and S22 lowered OP1dB
The first retune on the extracted core met S11 at every corner and brought S22 to -4.8 to -7.4 dB,
but it raised the output collector swing per volt of output from 1.05 to 1.13, so OP1dB at slow fell
to 7.18 dBm with a 0.694 dB gain drop (compress bench at slow, extracted core). Holding that ratio
near 1.04, with the driver and output stage base swings at their earlier values, gave 7.40 dBm and a
0.651 dB drop, at some cost in S11 at fast and in S22.

## A large input DC block slowed the wake
The retune that first met S11 on the extracted core grew the input DC block from 34 um to 60 um
square, about 5.4 pF. The pad stub grounds rfin at DC, so the plate loads the driver's base node, and
the bias line charges it through the 7.2 kohm ballast: wake_stage1 failed at 15.7% (slow_cold) and
18.7% (fast) (wake bench, extracted core). A 34 um block with the same lines left S11 at -6.9 dB at
fast, because the larger plate's series inductance had been part of the base match. A 23.6 um block
with the inductance moved into a longer, lower-impedance series line (31 ohm, 221.8 um) and a 25 ohm
pad stub gives -10.1 dB at fast, and the driver current is within 0.41% at 100 ns (sparam and wake
benches at the four corners, extracted core). A longer wake kick alone (a 75 um kick resistor) only
brought the 60 um case to 6.2% at slow_cold.

## Wake chain slowed by wiring on the extracted core
On the extracted core the boost of the cascode bases started about 3.5 ns later than on the
schematic at slow_cold, so vcb1 peaked at 1.564 V just as bias_en rose, 39.2 mV above its settled
value (wake bench at slow_cold on the extracted core, with the internal nodes saved in a copy of its
deck). About 140 fF of con wiring across three blocks held con back by 1.7 ns behind the 6 um cb_en
set transistor and the 4 um pull-up, and the minimum-size boost gate and buffer, with 50 to 60 fF on
boost_n and boost, added 2 ns more. Widening the boost gate and buffer, the cb_en set transistor
(12 um) and the con pull-up (8 um) brought the error to 4.7 mV at slow_cold and 7.1 mV at slow (wake
bench, extracted core), with no standing current added.

## Settle times compared across a matching change
A wake run at tt seemed to show the driver's settle time growing from 69.19 to 75.51 ns with the
wider wake logic. The matching networks had changed between the two runs, and rerunning the
unchanged cells gave 75.49 ns (wake bench at tt, extracted core). Settle times are only compared
between runs on the same matching networks.

## Two layout builds at once collided
In the first whole run with the core drawn, the planted fault ballast_swap failed to build:
KLayout stopped in the kit's PCell library with "No such file or directory:
'/tmp/pnpMPA_code_pre.py'" (faults check of `signoff run signoff/sikpa.toml`). The library writes
each preprocessed PCell module to a fixed name in the temporary folder and deletes it after loading,
and two faults' copies were building their layouts at the same moment. `make layout` now gives
KLayout a temporary folder inside the build.

## Model: drive steps need time to settle
The model's AM-AM points come from stepped-drive transients, and a level read too early shows too
little compression. A constant drive at slow (-10.5 dBm available, scratch deck of the model bench)
gave 7.63 dBm out after 0.3 ns, 7.47 dBm after 1 ns and 7.44 dBm from 2 ns on. With 0.5 ns levels
the model's OP1dB sat 0.17 dB above the compress bench, and with 1 ns levels 0.06 dB above. The
model bench now holds each of its six levels for 60 cycles and reads the last 30, in two 3 ns
transients run side by side.

## Model: fixed drive levels fell short at fast
With the levels at fixed linear output powers (-8 to 13 dBm), the top level compressed 2.85 dB at
slow but only 1.43 dB at fast (model bench, first runs at both corners), so the fit at fast was
extrapolating its 1 dB point. The levels now follow an estimate of the 1 dB point that rises
0.44 dB per dB of S21, and the top level compresses 2.06 to 2.52 dB at every corner.

## Model: the wake is not a smooth curve
At slow the driver current reaches 0.98 of its settled value 18 ns after bias_en, dips to 0.855 at
26 ns as the output stage draws on the shared bias, and is back within 5% only at 33 ns (model
bench at slow). A fitted exponential would miss that dip, which sets the 5% wake time, so the
model carries each stage current as a table with 1 ns points.

## Model: Icarus refuses table parameters
Icarus 13 stops on unpacked array parameters ("sorry: unpacked array parameters are not supported
yet"). The wake tables in model/params/ are real array variables initialised at their declaration,
which both Icarus and Verilator accept.

## Model fault: most slips barely moved OP1dB
OP1dB at slow is set by the output stage's collector headroom. On patched copies at slow (model
bench; the unfaulted model OP1dB is 7.64 dBm) an interstage DC block drawn at 15.5 um gave
7.17 dBm with S21 down to 14.69 dB, an output feed rsil drawn 36 um long 7.14 dBm, and an output
stub of 160.1 um in place of 106.1 um 7.54 dBm. Only a drop of about 0.9 V on the feed moves it
below 6 dBm, so the planted fault output_feed draws that feed in rppd instead of rsil (model OP1dB
-8.66 dBm).

## Sequencer flow: the power grid needs a larger core
The first flow run with CORE_UTILIZATION = 20 stopped in floorplan with PDN-0185. The platform's
grid needs more than the 49 um core that 20% gives for 590 um2 of cells, because of its TopMetal2
straps. The die is now set to 120 um square with an 85 um core, about 10% used.

## Sequencer flow: density rules on a small block
The flow's KLayout DRC finds 15 markers on the routed block, all from the deck's density rules
(global Activ, GatPoly and metal density, and coverage over 800 um tiles). The flow's metal fill
(USE_FILL = 1) cleared only TopMetal1 and TopMetal2 and left 13, and the flow has no Activ or GatPoly
fill. A 120 um block inside its power ring cannot reach 35% global density, so these markers are
counted apart from route_violations, in the stretch row sequencer_density, and fill is left to the
chip.

## Sequencer testbench: EN falling one edge before bias_en
The testbench first expected bias_en to stay low when EN fell one clock edge before bias_en was due,
and reported a failure at 2755 ns. bias_en is taken from en_meta, so an EN fall after en_meta has
sampled it still gives a one-cycle bias_en pulse, with cb_en held two cycles longer, which keeps
the order. Only EN falls that reach en_meta in time are now expected to stop the next output.

## Sequencer testbench: a vvp error with a clean summary
A `case` on a string task argument made vvp print "VVP ERROR: %cmp/u operand width mismatch" while
it still exited 0 with a clean summary line. The testbench now passes flags instead of strings, and
the seqtest script fails any run whose log holds an ERROR or watchdog line.

## Plots: records out of step with their run
During a model-params rerun, build/model/CORNER/ still held the records of an earlier good run while
the run folder held a rerun that had failed, so the plots would have named a run that did not make
their data. doc/plots/plots.py now compares each record with its copy in the run folder and fails
on any difference.

## Crossing ss_bcs: solver options made it worse
At ss devices with bcs passives the standoff bench finds its awake operating point but not the
asleep one that follows it, and the system bench finds no asleep operating point at all ("timestep
too small" after gmin and source stepping). A try with `.option itl1=500 gminsteps=20 srcsteps=20`
in both decks switched ngspice to spice3 gmin stepping, and then the awake operating point failed
too (standoff and system at ss_bcs, scratch copies of both decks). A second try with
`.option rshunt=1e12` left both as they were: the asleep operating point still fails, with ngspice
naming the driver's lower HBT (xdut.xdriver.xq1a) and its self-heating model reporting a NaN power.
The next note gives the cause and the fix.

## Awake operating point lost in one mismatch sample
With the core extracted, seed 23 sample 3 at tt found no operating point in the bias and dcpower
benches. The first line ngspice printed was "singular matrix: check node
xdut.xcore.xcascode.stack_mid", and after it dynamic gmin stepping, true gmin stepping, source
stepping and the transient fallback all failed ("Transient op failed, timestep too small"). The
singular matrix comes in the first iteration of the plain Newton solve from 0 V (a scratch copy of
the bias deck with `.option itl1=1`, with KLU as well). stack_mid joins only the ends of xr_bottom
(rppd) and xr_warm (rsil), and the kit's r3_cmc model carries the current of each resistor end as an
unknown of its own (the flow(b_re1) and flow(b_re2) vectors of every resistor). At DC the node's own
row therefore has no diagonal term, and in this sample's first iterate the pivot around it failed. A
1 Tohm resistor from stack_mid to ground, added at the top of the scratch deck so that the mismatch
draw stays the same, removes the message.

The plain solve converges in no sample of this bench. Every other sample gives it up after 100
iterations and is then solved by dynamic gmin stepping. After the singular matrix the same gmin
stepping fails, but it converges at once when the plain solve is skipped, so the fallbacks inherit
what the failed solve leaves behind. Every operating point of the benches now starts with gmin
stepping (`.option noopiter` in benches/supplies.inc). Sample 3 then gives 11.848 mA and 23.404 mA,
the values that a 2 us ramp of VCC, VDDL and IREF settles at, and 84.35 mW in dcpower. Over 30
samples of seeds 23 and 7 in bias and 30 samples of seed 23 in dcpower (tt, core extracted) every
run is solved by gmin stepping. These runs used the bias mirror of the time, before the lean bias
below.

## Crossing ss_bcs: asleep point needed more than 50 iterations a gmin step
At ss devices with bcs passives (1.9 V, 85 C, core extracted) the system bench found no asleep
operating point, and the standoff bench found its awake point but not the asleep one. In system the
plain Newton solve ran an HBT thermal node to NaN ("The temperature limiting function received NaN",
and the transient fallback then named xdut.xdriver.xq1a), and every fallback failed after it, as in
the note above. Starting with gmin stepping fixed system but not standoff.

With `set ngdebug` ngspice prints each gmin step, and in standoff the stepping stalls at 3.19 uS
from every node to ground. Above that conductance the power-down interlock stays on. At 3.3 uS (a
scratch copy with `.option rshunt=3e5`) con is at 1.43 V, lines_low at 0.49 V and the output stage
base at 0.74 V, and the driver's and the output stage's reference devices run 15.9 K and 5.7 K above
the ambient. Where the interlock lets go, these HBTs drop to zero current within one step, and their
self-heating nodes take more than the 50 Newton iterations that ngspice gives a gmin step. Each try
failed until the step factor ran out. With self-heating off (a scratch copy of the kit's HBT model
with selft=0) the same path goes from 10 uS to 1 uS in one step. The system deck had passed the same
spot in steps of 0.07 %, and it fails the same way at 86 C. Each gmin step now gets 200 iterations
(`.option itl2=200`, on the same line of benches/supplies.inc). On scratch copies of the asleep
point with 50 iterations, standoff failed at 3 of 21 temperatures from 80 C to 90 C and system at 1
of 9 from 84 C to 86 C. With 200 none failed, and 75 were enough at the three failing standoff
temperatures. The earlier tries with itl1, gminsteps, srcsteps and rshunt all kept the plain solve
in front of the stepping.

The interlock has no second state at this crossing. Shut down by EN in a transient from the awake
point (a scratch copy of the standoff deck), con falls 10.8 ns after EN and the macro settles
asleep. A lone npn13G2 at zero current also prints the NaN message above about 55 C, and where
ngspice retries the step it does no harm. At ss_bcs the standoff bench now gives a base path of
0.366 kohm and system a function gain of 18.20 dB, and every other crossing bench repeats the
figures of the crossings record within 0.01 %, apart from wake's start currents, which sit at the
femtoamp floor (`signoff sim` of the crossing benches at ss_bcs).

## Bias took a sixth of the DC power
The DC power reached 88.88 mW at tt over the 8 samples, 1.1 mW under its limit (full run, core
extracted). Each stage was set by three npn13G2 references at that stage's own current density,
fed by 36 and 22 copies of IREF, so the mirror alone drew about 6.2 mA. The references now run
below their stage's density: two devices at 0.4 mA for the driver (a third of its density) and
three at 0.4 mA for the output stage (half of its density), with an rsil emitter resistor that
makes up the Vbe step between the two densities. The mirror now draws 2.3 mA with its copy and
pgate lines, and the DC power at tt is 77.8 to 81.0 mW over the 8 samples (dcpower bench, core
extracted). A reference at a third of the density also spreads less in Vbe for the same area spread,
because its dV/dlnI is about 40 mV against about 95 mV at the stage's own density.

## A resistor step cannot follow the HBT corners
The Vbe step between a stage device and a reference at a lower density is VT ln K plus the stage's
ohmic and high-injection drop, which moves with the HBT corner (vbic_re is 0.73 to 1.27) and not
with the resistor corner. A one-device deck of both densities over seven corners (scratch, not kept)
put the best rsil-only step within 4 mV at the CI corners but 5.7 mV off at the crossings with the
passives against the transistors, at K = 2, and 13.6 mV off at K = 8, so the references sit at a
half and a third of the density rather than an eighth. With references at an eighth the output stage
current moved from -27 % (ss devices, bcs passives) to +10 % (ff devices, wcs passives), bias bench
on the schematic.

## Low-density references load more with the stage base current
A reference at 0.4 mA loses a larger share of its copy current to its stage's base current than
one at the stage's density, 7 % at slow where beta is 263, and the base resistor's extra drop that
makes up for it is linear in 1/beta while the loss is not. With a 7.5 k output ballast the output
stage came out 11 % low at slow while it was 2 % high at tt (bias bench, schematic). The output
ballast is now 5.2 k, where the stage currents stay within 4.0 % of 12 mA and 24 mA at the four
corners and 4.6 % at the crossings (bias bench, core extracted).

## The output stage spread came from three devices
With low-density references the driver current spread 2.0 % (one sigma) and the output stage
3.2 % over 100 samples at tt (bias bench, schematic). A one-device area step of +10 % showed why:
one of the three output devices moved the stage current by 1.04 %, so the three devices alone gave
1.8 %. The output stage's lower devices are now six of Nx = 5 under the three upper devices of
Nx = 10, and over 100 samples of two seeds 3 sigma is 5.2 to 5.4 % (output stage) and 5.4 to 6.3 %
(driver) with the core extracted (`make mismatch`, doc/records/bias_mismatch.md).

## The wake kick held the driver back
With the low-density references, the driver's wake kick (which shorted the top of its ballast and
of its reference's base resistor for 10 ns after bias_en) left the reference node to climb back
through a 211 kohm resistor after the kick, and the driver current settled 80 to 90 ns after EN at
tt and slow_cold (wake bench, schematic). Without the kick it settles 57 to 67 ns after EN, so the
kick is gone.

## Wide copies slowed the copy line
Copies of 40 um by 1 um on a 100 uA copy line, tried for headroom at slow, took the copy line
40 ns to settle, so the references were still rising at bias_en and the output stage settled 91 ns
after EN at slow_cold (wake bench, schematic). The copies are 20 um by 1 um again, on 200 uA.

## References outran their bases at wake
The references' base resistors are now 133 and 211 kohm, and the speed capacitors that carry each
base with its collector as the copy line comes up then also slow the reference's own settling after
bias_en. With 4 um speed capacitors a reference conducted at 1.53 V at fast (wake bench, schematic),
and with a 9 um one on the driver's reference the driver current was still 8 % low 100 ns after EN at
fast and 16 % low with ff devices and wcs passives (wake bench, core extracted). A start kick now
shorts both base resistors for about 10 ns after con rises, so each reference starts as a plain
diode, and 5 um capacitors are enough. The stage currents settle 46 to 71 ns after EN at the four
corners and the four crossings, and the highest conducting Vce while waking is 1.388 V (wake bench,
core extracted).

## Layout: con coupled into a reference base
The first drawing of the start kick put its delay resistor, whose head is on con, in a row next to
the output reference's base resistors, and extraction found 12.9 fF from con to base2. When con
fell at power-down it pulled base2 down, the reference shut off while its copies still ran, and
ref2 rose to 1.47 V with the reference conducting: sleep_vce read 1.459 V at slow against 1.334 V
on the schematic (sleep bench). The delay now sits beside the PMOS rows, the coupling is 0.03 fF,
and sleep_vce is 1.381 V at worst over the four corners and the four crossings (sleep bench, core
extracted).

## The system bench held a 10 ps step through the wake
The system bench ran `tran 0.2p 153.2n 0 10p`, and ngspice holds a maximum step through the whole
run. At tt 15,256 of its 26,217 time points fell in the 150 ns wake before READY, where the carrier
is off, and the bench took 613 s (`signoff sim signoff/sikpa.toml system --corner tt --samples 0
-j 2`, core extracted). The deck now gives no maximum step (`tran 3n 153.2n`, which ngspice caps at
3 ns). The clock and the bridges put breakpoints through the wake, which now takes 940 points, and
from READY on the truncation error holds the step at 0.26 ps median and 0.99 ps at most, as before.
gain_db stayed at 22.4733 dB at tt and 25.3105 dB at fast and went from 18.8284 to 18.8282 dB at
slow, and the output waveform agrees within 0.22% of its peak over the measured window. The bench
now takes 221 s at tt, 275 s at fast (471 s before, run side by side) and 233 s at slow (449 s).
READY rises 15 ps later because the clock's ADC bridge samples at the solver's time points. The
post script now fails a run with any step after READY longer than an eighth of a carrier period.

## compress: the step stays at 0.2 ps
One 3 ns transient of the compress deck at tt, at -16.1 dBm available, gave 6.059 dBm out at a
0.1 ps maximum step, 6.036 dBm at 0.2 ps, 5.983 dBm at 0.3 ps, 5.903 dBm at 0.4 ps and 5.854 dBm
with a 1 ps limit, where the truncation error held the step near 0.39 ps (scratch runs of the
bench's deck, core extracted). A coarser step moves the figures by more than they may move, so
0.2 ps stays. The 0.2 ps output sits about 0.03 dB below a converged one, so the compression
figure errs on the pessimistic side.

## compress: the second round from a cubic
The drive search already ended in two rounds, 6 transients at tt and 7 at slow (compress bench
through `signoff sim`, core extracted). A cubic through the first round's four runs predicts the
later runs within 0.0013 dB, so the second round now runs that estimate alone for each goal, and a
pair around it only after a miss. It landed on 6.000 dBm at both corners and took 6 transients at
each. The figures are now read at exactly 6 dBm and 1 dB between the runs either side of each goal,
so they no longer depend on where a run lands within the 0.05 dB band (PAE moves about 1% of itself
for every 0.05 dB of output). At tt the gain drop went from 0.42795 to 0.42731 dB, PAE from 4.6435
to 4.6377% and OP1dB from 8.6369 to 8.6371 dBm. At slow they went from 0.66953 to 0.67005 dB,
5.0080 to 5.0112% and 7.3107 to 7.3108 dBm.

## make failed on a fresh machine
`make` ran its Python steps with the system's python3, which has no scipy or scikit-rf on a fresh
machine, and only `.ci/run` made a virtual environment. The Makefile now builds build/venv from
requirements.txt, again whenever requirements.txt changes, and exports its bin ahead of the PATH,
so the `python3 benches/...` commands that signoff starts use it too. A clean clone then built with
`env -i HOME=$(mktemp -d) PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=... FLOW_HOME=... make build`,
and `make unit` passed the same way. In a planted fault's copy, `make seq` used the copy's own
environment without rebuilding it (a one-fault configuration through `signoff run --only faults`).

## The output match reflected what the load returned
With the matches tuned for the extracted core, the worst |S22| from 57 to 64 GHz was -3.57 dB at
fast, -4.77 dB at tt, -5.97 dB at slow_cold and -6.36 dB at slow (sparam bench, core extracted).
The output collector looks like about 110 fF in parallel with a small conductance, 2.3 mS at fast
and 57 GHz, while it must see about 22 mS to deliver its power. The output stub also tuned the
collector out near 64 GHz, so at 57 GHz its load was about 12 mS more inductive than needed. These
admittances come from a five-port of the extracted core combined with the line and MIM models, a
scratch tool that is not kept and that agreed with the sparam bench within 0.01 dB.
A lighter load on the collector, or more loss in the output match, costs OP1dB (see the next note),
so the collector keeps its load line and the fix works on the other two terms. A 26 ohm output stub
of 130.2 um with a 7 um DC block centres the collector's tuning at 60 GHz. The interstage, a 70 ohm
stub of 57 um with a 10.1 um DC block, is also the source that the output stage's base sees, and
through the stage's own feedback it raises the collector's conductance from 2.3 to 4.0 mS at fast
and 57 GHz. On the core of the time the worst |S22| came to -8.48 dB at fast and -9.94 to
-10.58 dB at the other corners, and compress at slow gave a gain drop of 0.663 dB at 6 dBm and an
OP1dB of 7.33 dBm, against 0.670 dB and 7.31 dBm on the previous matches (sparam and compress
benches, core extracted, before the lean bias). The own row s22 holds |S22| at every corner; the
figures on the present core are in the README's table.

## S22 bought with loss lowered OP1dB
A first retune on the five-port met |S22| at every corner (-8.59 dB at fast) with the tilt under
1.83 dB, and it held the collector's swing at 1.04 V a volt of output at slow. It used a 20 ohm,
156.8 um output stub, which loaded the collector with 24.6 mS in place of 22.1 mS, so the output
match lost 1.23 dB at 60 GHz in place of 0.79 dB. Compress at slow gave an OP1dB of 7.04 dBm and a
gain drop of 0.72 dB (core extracted). The final tuning holds that loss near 1 dB and gives
7.33 dBm, so between the two OP1dB followed the output match's loss almost one for one. The swing
ratio alone does not guard OP1dB, and the match's loss at 60 GHz is now checked beside it.

## S21 fell across the band at the slow corners
S21 fell from 19.20 dB at 57 GHz to 16.60 dB at 64 GHz at slow, a tilt of 2.71 dB, and by 2.46 dB
at slow_cold, against 1.64 dB at tt and 1.30 dB at fast (sparam bench, core extracted). The devices'
gain falls faster with frequency at slow, and the input match and the interstage peaked below the
band. The input match is now a 70 ohm shorted stub a quarter wave long, the 23.6 um DC block and a
20 ohm line of 400 um, a little over a quarter wave. The line transforms the driver's low base
impedance up to 50 ohm over the whole band and matches best near 64 GHz. Every flatter tuning tried
on the five-port cost |S11| at 57 GHz or |S22| at fast, so the own row s21_tilt stays a stretch row
without a goal. The line adds about 0.27 pF to the driver's base node, and the driver still settles
well within the wake rows (wake bench, core extracted).

## Efficiency: three attempts
PAE at 6 dBm out was 4.64 % at tt against the 10 % stretch row (full run at c4ce2c3, core
extracted). Three attempts were made, and `make efficiency` runs each again on a committed tree
(doc/records/efficiency.md, tree 97f6d3d). The lean bias changed the design itself and was kept.
The other two are patches of benches/attempts/ that change the bias mirror and not its drawing, so
they simulate the mirror from its schematic and are compared with the design on that same footing
(design_mirror_schematic in the record). Neither retunes the matches.

| Figure | Lean bias (the design, as in CI) | Design, mirror schematic | Driver at 8 mA | Output stage in class AB |
|---|---|---|---|---|
| PAE at tt | 5.06 % | 5.06 % | 5.65 % | 6.69 % |
| Gain drop at 6 dBm out, slow | 0.69 dB | 0.71 dB | 0.89 dB | 1.55 dB |
| OP1dB, slow | 7.18 dBm | 7.09 dBm | 6.37 dBm | 3.96 dBm |
| S21 at 60 GHz, slow | 17.97 dB | 18.53 dB | 17.78 dB | 16.84 dB |
| OIP3, tt | 20.51 dBm | 20.37 dBm | 20.38 dBm | 17.77 dBm |
| DC power, tt (no mismatch) | 78.72 mW | 78.72 mW | 70.33 mW | 53.31 mW |

The lean bias (see "Bias took a sixth of the DC power") cut about 3.5 mA of overhead and moved PAE
from 4.64 % to 5.06 %. Overhead is a small share of a class-A amplifier's supply current, so it
cannot go much further.

The driver at 8 mA (ten devices at 0.8 mA, six reference copies in place of eight) saves 8.4 mW
and reaches 5.65 %. The driver then gives up 0.8 dB of OP1dB at slow, and the gain drop at 6 dBm
rises to 0.89 dB, past the 0.8 dB that we keep as margin under the 1 dB limit.

The class-AB attempt runs the output stage at 12 mA quiescent behind a 0.6 k ballast, so that its
base can follow the rising base current under drive. It saves 25 mW and reaches 6.69 %, but at
slow it compresses 1.55 dB at 6 dBm out and its OP1dB falls to 3.96 dBm, which breaks the locked
compression row. The output match and the interstage were left as tuned for the 24 mA class-A
stage, so the stage's load was never set for its class-AB current, and this attempt does not show
what a class-AB stage with its own load can do. That needs the load set for the stage's peak
current, and the row stays unmet in the meantime (signoff/pending).

## Layout: the core drawn whole
Until now the top cell of sikpa_core placed its four blocks 10 um apart and drew nothing between
them, and cells/sikpa_core.sp held capacitance estimates for the nets between the blocks. The core
is now one wired cell (`layout/core.py`). Each block's ports leave on Metal2 to the left into a
channel of Metal3 columns, and the columns meet Metal4 buses along the top, where the supplies, the
reference and the enables are labelled. The stages' own nets would have run the whole width of the
mirror and the switches, because every block gathers its tracks on risers at its left edge. So each
stage's base ballast, base pull-down and base sense, its cascode-base bypass and its middle-node
precharge are drawn beside the stage in a feed block of their own (`layout/feeds.py`), while the
schematic keeps them in bias_mirror, cascode_bias and pd_switches; LVS compares the flattened core,
so the blocks need not match the drawing one for one. The long straps now carry the references,
vbe, boost, boff and lines_low instead. The mirror's references moved to its bottom row, next to
the output stage. The core is 467 x 296 um (`make layout`).

| Net | Before: blocks extracted plus estimate (fF) | Drawn whole (fF) |
|---|---|---|
| b, output stage base | 102 | 50 |
| bias1, driver base | 59 | 18 |
| mid1 | 46 | 10 |
| mid2 | 112 | 74 |
| c, output collector | 45 | 61 |

The figures are the sums of the wiring capacitors on each net in the extracted netlists
(`signoff extract signoff/sikpa_core.toml sikpa_core`, and before it the blocks' extracted cells of
the clean-clone run at 69761dc with the estimates of cells/sikpa_core.sp). c grew because its band now runs up to TopMetal1 (see the straps below).

## The drawn wiring detuned the matches
The matches had been tuned with the estimates, which put about twice the drawn capacitance on the
stage bases and middle nodes (see "Layout: the core drawn whole"). With the core and the driver
drawn and extracted, and the matches as they were, worst abs(S11) from 57 to 64 GHz read -5.7 dB
and abs(S22) -6.9 dB at fast, and S21 rose by 2 to 3 dB (sparam bench at the four corners, tree
aeb4766, core and driver extracted). The
matches were tuned again on the extracted circuit: the input line from 400 to 452.6 um with its pad
stub from 315.6 to 328.7 um, the interstage stub from 57 to 61.8 um with its DC block from 10.1 to
11.2 um, and the output stub from 130.2 to 114.4 um with its DC block from 7 to 6.33 um, the pad
stub from 224.4 to 220.9 um and the output line from 5 to 5.1 um. The output stub is shorter
because the collector band now runs up to TopMetal1 and adds about 16 fF to the collector.

The interstage sets the driver's load and, through the output stage's feedback, the output
collector's conductance, so S22 and the driver's headroom pull against each other. A tuning with
the best tilt (2.23 dB) left the driver a 16 ohm load at slow, where its own P1dB fell to 0 dBm and
the amplifier's gain drop at 6 dBm rose to 0.83 dB (driver_sweep and compress benches at slow,
tree 53f8bee, core and driver extracted). The tuning kept gives the driver about 18 ohm
(24 ohm before the drawing), with worst abs(S11) -11.0 dB, abs(S22) -9.4 dB and mu 1.081, at the
cost of the tilt, then 2.58 dB at fast. At slow the gain drop at 6 dBm was 0.80 dB and OP1dB
6.73 dBm (compress bench in the clean-clone run at 8a953b6), against 0.69 dB and 7.18 dBm before the
drawing, and the driver's own P1dB was 0.73 dBm (row driver_p1db, same run). The next retune,
below, centred the response.

## Layout: output stage base beside the driver's base line
The first wiring sorted the columns of a channel by name, so the output stage's base b ran 150 um
beside bias1, the driver's base line, and coupled 8.2 fF to it (`signoff extract
signoff/sikpa_core.toml sikpa_core` on that first wiring). Each stage's base column now stands next
to the blocks, with the ground column between it and the middle node. At the minimum Metal3 and
Metal4 spacing con and coff coupled by 129 fF over the buses, and the straps are now 1 um apart,
which gives 67 fF, most of it inside the blocks (the same extraction at 0a36fc9).

## Layout: stage-current straps
The kit's maximum current densities (SG13G2 Process Specification, Rev. 1.2, section 2.15, for 11
years at 105 C) are 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 0.4 mA a
via from Via1 to Via4 and 1.4 mA a TopVia1. The output stage's collector band had Metal3 and Metal4
joined only at its end, so its 24 mA ran on Metal3 alone at 4 mA/um, and the emitter strap carried
12 mA to each end on Metal3 alone at 2.9 mA/um. Both now have vias along their whole length.

Each lower device of the output stage carries about 4 mA through its own emitter ballast, and
near twice that at the peaks of a large drive. The ballast's heads are the narrowest part of that
path, so each head sits in a Metal1 to Metal3 pad 4 um wide with 24 vias on each cut layer, and the
emitter reaches its ballast on Metal3 and Metal4 joined along their length. The widths below are
those drawn by `make layout`.

| Strap | Metals | Width (um) | Current | Per um of width |
|---|---|---|---|---|
| Output stage emitter strap e | Metal3 to Metal5 | 4.5 | 12 mA to each end | 2.7 mA/um, 0.89 a metal |
| Output stage emitter lead to the ballast, each | Metal3 and Metal4 | 2.4 | 4 mA, 8 mA at peaks | 1.7 mA/um, 0.83 a metal (1.67 at peaks) |
| Output stage ballast head pad, each head | Metal1 to Metal3, 24 Via1 and 24 Via2 | 4.0 | 4 mA, 8 mA at peaks | 0.17 mA a via (0.33 at peaks), 0.5 mA/um of Metal1 on the two sides of the contact (1.0 at peaks) |
| Output stage collector band c | Metal3 to TopMetal1 | 6.0 | 24 mA at its end | 4.0 mA/um, against 21 mA/um for the stack |
| Output stage middle-node sheet, each device | Metal2 | 9.25 | 4 mA | 0.43 mA/um |
| Driver emitter strap e | Metal3 and Metal4 | 4.2 | 12 mA, all at one end | 2.9 mA/um, 1.43 a metal |
| Driver collector band c | Metal3 and Metal4 | 4.0 | 12 mA | 3.0 mA/um, 1.50 a metal |
| Driver middle-node sheet, each upper device | Metal2 | 9.25 | 6 mA | 0.65 mA/um |
| Driver middle-node rail beside each upper device | Metal2 | 3.7 | 3.6 mA from three lower devices | 0.97 mA/um |
| Driver lower collector stub, each | Metal1 | 1.85 | 1.2 mA | 0.65 mA/um |

## Layout: LVS refused the driver with its estimates
The first LVS of the drawn driver failed because cells/driver.sp still held its three wire
estimates, which are ideal capacitors that no layout can draw. They left the schematic once the
driver was simulated extracted.

## Layout: the extracted driver takes one mismatch draw
signoff merges the driver's ten drawn npn13G2 of Nx = 1 into one device of Nx = 10 in the extracted
netlist, because their emitter count equals a size that the schematic already uses (the upper
device's). The extracted runs therefore give the driver's lower stage one 10 % area draw, where the
drawing has ten. Over the 8 mismatch samples at tt the worst driver current error is 8.81 % extracted
and 2.78 % with the amplifier from its schematic (bias bench at tt, `--samples 8`, in the run of
the README's table and with `--schematic` on a clean clone of 0a36fc9). The row holds on the pessimistic netlist, and the drawing keeps ten devices. This was
listed as a tool item. The upper device is now two of Nx = 5, so no Nx = 10 is left in the driver's
schematic, and the extracted netlist keeps ten lower devices of Nx = 1 under two upper devices of
Nx = 5 (`signoff extract signoff/driver.toml driver`).

## Level shifters half-way with VDDL absent
With VCC up and VDDL at 0 V nothing held the level shifters' latches. cb_hv_n carries several times
the capacitance of cb_hv (the 12 um set device and the con gates), so cb_hv followed VCC first and
cb_hv_n was left at a mid-rail level set by leakage, with the unpowered VDDL inverters letting cb_en
and bias_en float to 0.1 to 0.2 V. The gates behind the latches drew 20 to 104 uA from VCC and boff
fell to about 0.06 V, which released the stage-base pull-downs (supply_order bench before the fix).
A 100 um rhigh from cb_hv and from bias_hv to ground (about 320 k) now holds each latch asleep
while VCC ramps over 1 us; a much faster VCC ramp still sets the bias_en latch, because the ahead
delay's 0.1 pF holds bias_hv_n down. The resistor conducts from 0 V, which a long NMOS with its gate
on VCC does not, and it has no voltage across it asleep. With VDDL absent and the 1 us ramp, VCC now
draws at most 7.1 nA, at fast and 85 C (supply_order rows in the run of the README's table, core
and driver extracted), and each resistor costs 4 to 10 uA awake.

## The matches held S22 at the crossings only with loss
With the core and the driver drawn and the matches as retuned for them, abs(S22) from 57 to 64 GHz
read -7.74 dB at the ff_wcs crossing and -7.44 dB at ff_wcs and 85 C, the tilt was 2.58 dB at fast
and S21 peaked at 53 to 57 GHz (sparam bench at a1c8541 and in the clean-clone run at 8a953b6). A
linear model of the extracted circuit, the active five-port at b1, c1, b3, c4 and VCC from one .ac
run a corner closed by the three matches from a passive-only run (a scratch tool that is not kept,
within about 0.1 dB of the sparam bench in S22 and S21), showed why:
- The output collector looks like about 150 ohm in parallel with 126 fF at 60 GHz, and its load
  line is about 45 ohm. With a lossless match that mismatch alone gives abs(S22) near -5.5 dB, so
  S22 rests on the output match's own loss (1.2 dB at slow) and on the output stage's feedback,
  which makes the collector's conductance depend on the source that the interstage gives the
  output stage's base. Both move with the devices' and the passives' corners.
- The interstage tuned the driver's collector out below the band (18 - 16j ohm at slow), so the
  driver's voltage gain fell by 4.9 dB from 57 to 64 GHz at fast, which is most of the tilt.

Tuning the interstage to the band alone lifted the driver's load to 40 to 50 ohm and took abs(S22)
to -4 dB at ff_wcs and 85 C, because the stage's collector then lost the conductance the interstage
had given it. The retune therefore moved loss into the output match and centred each network:
- input: the 70 ohm pad stub from 328.7 to 289.1 um, the DC block from 23.6 to 10.16 um, and the
  line from 20 ohm and 452.6 um to 22.5 ohm and 430.5 um;
- interstage: the stub from 70 ohm and 61.8 um to 74.3 ohm and 54.5 um, its plate from 14.7 to
  12.84 um and its rsil feed from 9.2 to 25.3 um, the DC block from 11.21 to 9.7 um, and the short
  line from 20 ohm and 5 um to 15.5 ohm and 3 um;
- output: the stub from 26 ohm and 114.4 um to 26.4 ohm and 116.5 um, its plate from 16.7 to
  15.85 um and its feed from 3.6 to 5.47 um, the DC block from 6.33 to 5.36 um, the short line from
  42 to 73.2 ohm, and the pad stub from 220.9 to 182.8 um.

The driver now sees about 35 - 8j ohm at slow and S21 peaks at 60.5 GHz at tt. The four corners'
figures are in the README's table, and the crossings' in doc/records/crossings.md: abs(S22) -8.04 dB
at ff_wcs and -8.01 dB at ff_wcs and 85 C, the tilt 2.00 dB at the latter (crossing_tilt), and the
gain drop at 6 dBm 0.98 dB at ss_bcs against the 1 dB limit, the thinnest locked margin of the
crossings. The output match loses 1.7 dB at slow in place of 1.2 dB, which costs compression margin
(next note).

The attempts on the way, each judged by the compress bench at slow (core and driver extracted) on a
scratch copy of the tree that is not kept, and recorded here:
- The interstage stub ended in its rsil feed alone, without the plate, a resistive termination
  that flattened the tilt to 1.05 dB at slow: S21 fell to 15.5 dB, the driver needed about 3 dB
  more drive at its base, and the gain drop at 6.05 dBm out was 1.15 dB against the 1 dB limit.
- A retune with the output match at 1.6 dB of loss and the driver at about 32 ohm: abs(S22) -8.02 dB at
  ff_wcs and 85 C and the tilt 1.70 dB at slow (linear model), and a gain drop of 0.87 dB at 6 dBm.
- A shunt rppd from the output collector to the stub's end, so that a fixed resistor and not the
  stage's feedback sets the collector's conductance: with the collector's load line held, the best
  abs(S22) was -7.3 dB at ff_wcs with the match and the resistor losing 1.3 dB together (linear
  model only), because the lines' loss in resonating the collector leaves too little room for the
  resistor.
- The design above: gain drop 0.81 dB at 6 dBm and OP1dB 6.64 dBm at slow (clean-clone run at
  6b50c73), against 0.80 dB and 6.73 dBm on the previous matches (clean-clone run at 8a953b6), with abs(S22) and the tilt inside their targets.

## Compression: the base drive of each stage
Scratch transients of the compress deck at slow, reading the 60 GHz component at each stage node,
split the gain drop at 6 dBm out between the stages. On the previous matches the driver and the
output stage each compressed 0.38 dB. In the second attempt above the driver's share fell to
0.27 dB, with 10 % less swing at its base, while the output stage's rose to 0.51 dB with 8 % more
swing at its base and 1.3 % less at its collector. Each stage compresses with the drive at its
base, not with its collector swing, so the output stage's share follows the output match's loss
and its load line. The driver's share follows
its load, which the interstage sets together with the output collector's conductance and so S22.
This is why OP1dB and abs(S22) pull against each other through both matches, and why the design
holds the compression margin at 0.81 dB rather than 0.8 dB (compression_margin in signoff/pending).

## Stability at 110 GHz: the output side
mu is least at 1 GHz, 1.067 at every corner (sparam bench in the clean-clone run at 6b50c73),
where the stubs' feeds set it, and it is 1.092 at 110 GHz at fast (linear model). In the linear model of the extracted circuit at fast, 5 fF more at the RFOUT pad
lowers mu at 110 GHz by 0.015 and 5 fF more at the output collector by 0.006, against at most
0.0016 at the driver's collector or the output stage's base and nothing measurable at the input.
The node that sets mu at 110 GHz is therefore the output: the pad with its stub and the output
collector with its band up to TopMetal1. Any capacitance added there in a later layout of the lines
and pads is to be checked against mu first.

## Records: two targets in one clone
`make crossings` ran in a clean clone of 3648dec while `make driver-sweep` and `make model-params`
ran in the same clone and, as they finished, rewrote their own committed files (the driver sweep
record and model/params/). The crossings record, written last, then named its tree
3648dec-dirty, though none of its benches reads those files. Its text was written again by
benches/crossings_record.sh from the same logs after those files were restored, and the record
targets now run in separate clones when they overlap.

## CI: a planted fault's patch no longer applied
The first clean-clone `.ci/run` after the retune (at 9073bcd) ended SIGNOFF FAIL on the faults
check: the patch of the planted fault output_feed named the output match's old feed and plates, so
it no longer applied, and a check that cannot run fails. The patch now names the retuned lines. At
the feed's new size the rppd of the patch would have dropped most of VCC and the model bench then
stopped with no compression to fit, so the patch keeps the old feed's 3.6 um length, about 30 ohm;
the model fitted at slow then misses its OP1dB row (-7.54 dBm against 6 dBm, model bench at slow on
a patched copy).

## Class AB gives up gain at 60 GHz
The plan's class-AB stage assumed that a stage fed from a low base resistance would lift its
average current with the drive and so hold its gain. At 60 GHz it does not: the stage's |Y21| at
60 GHz saturates with its current (an Nx = 5 device at slow from 21 mS at 0.82 mA to 90 mS at
14.5 mA, scratch deck of one device), so a stage whose current swings deep loses gain even as its
average current rises. The stage sweep (benches/stage_sweep.py, schematic, scratch run on 9ec0871
with uncommitted cells) read at 7.2 dBm at the collector at slow: 12 mA quiescent gives up 1.23 to
1.64 dB, 16 mA 0.74 to 1.0 dB, 20 mA 0.46 to 0.58 dB and 24 mA 0.34 to 0.44 dB, with feeds of
30 and 300 ohm; a 5.2 k feed is worse at every current, and the load from 45 to 75 ohm hardly
matters. The locked row allows 1 dB for the whole amplifier, so the output stage stays in class A
at 24 mA from a 0.3 k feed, and the efficiency attempts of benches/attempts/ (12 mA, 18 mA, the
driver at 9 mA) keep the record of what the lower currents cost.

## The references at a quarter of the density lost the resistor corners
With six references at 0.2 mA (a quarter of the output stage's density) and an rsil emitter
resistor making up the Vbe step, the output stage current was 19.85 mA, 17 % low, at the ss_bcs
crossing (bias bench, schematic core, on 7cdbcdd), and the gain drop at 6 dBm out there reached
1.31 dB (compress at ss_bcs, core extracted). The step between the densities does not scale with
the rsil sheet, which moves 14 % either way at the kit's resistor corners, and the reference's
emitter carried 116 mV where the stage's own ballast needs 32 mV. Each stage now has two
references near its density: 0.8 mA each for the output stage (its own density, so the two
emitter drops are the same 33 mV and scale together) and 0.6 mA each for the driver (half its
density). The stage currents then hold within 4.5 % (output) and 9.6 % (driver) at the five
crossings, and within 4.5 % at the four corners (bias bench, schematic core, on a2d735b). The
price is 0.8 mA more IREF copies and a wider spread over mismatch (mismatch_aim in
signoff/pending). This repeats an earlier note, "A resistor step cannot follow the HBT corners":
the step must stay small whatever sets the references' density.

## The emitter ballast against the kit's area draw
The kit draws each npn13G2's area from one 10 % Gaussian, and the area scales the device's own
emitter resistance with its saturation current, so only a resistor outside the device holds it to
its share. With 8 ohm of rsil under each lower emitter (about 32 mV at 4 mA) the highest device of
the output stage sat 17.2 % above the stage's mean in one of the 8 samples at slow, 85 C (thermal
bench, core extracted, in the clean-clone .ci/run at 7cdbcdd). Two larger ballasts were run as
scratch edits of the schematic on 7cdbcdd, thermal bench at slow over 8 samples: 12 ohm gave 13.6 %
with the stage current left to fall to 21.4 mA, and 16 ohm 11.9 % with the reference retuned for
24 mA, but 16 ohm added 0.11 dB to the gain drop at 6 dBm out at slow (compress, schematic).
The ballast stays at 8 ohm; on the redrawn core the worst device is 11.45 % above the mean (row
device_spread in the spec run on a2d735b, core extracted), which is the same ballast with the
samples' draws falling on other devices, so the margin to 15 % is a matter of the draws. The
stage current changes by 0.02 % or less across -20 to 85 C (row stage_current_smooth), so the
self-heating loop does not run away.

## A low feed let the power-down interlock latch awake
With the output stage fed through 0.3 k, a 2 um pull-down on its base could not hold the base
down against a reference that was already running, and at fast the wake interlock saw the base
rise, latched its release and held con high, so the wake start rows failed (wake bench at fast,
a scratch run on an uncommitted tree, not kept). The stage-base pull-downs on base_off are now 32 um (output stage) and 6 um (driver),
sized to hold each base under 0.15 V against the full reference current through its feed.
