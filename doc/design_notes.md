# Design notes

Failures met while designing sikpa, each with its cause and the fix now in the design. Every figure
is from the schematic. "Full run" means `signoff run signoff/sikpa.toml` as CI runs it. "Ideal-bias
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
