# sikpa datasheet

sikpa is a 60 GHz power-amplifier driver macro for a time-division transceiver on IHP SG13G2. Two
npn13G2 cascode stages, matched with slow-wave shielded coplanar lines, deliver at least 6 dBm at
1 dB compression into 50 ohm with about 18 dB of gain at the slow corner. Between bursts the macro
sleeps at under 2 uA (1.70 uA at fast and 85 C), and a small SystemVerilog sequencer wakes it in a
fixed order (cascode bases first, then the stage currents), so that it is back to its full gain
well within 100 ns of EN.

The macro comes in these views:

| View | Where | Made by |
|---|---|---|
| SPICE top level, amplifier with its synthesised sequencer | `cells/sikpa_top.sp` | hand-written, with `make seq` for the gate netlist |
| Drawn core (output stage, bias mirror, cascode-base bias, power-down switches) and driver | `build/layout/sikpa_core.gds`, `build/layout/driver.gds` | `make layout` |
| Routed sequencer | `build/flow/` | `make sequencer-flow` (stock ORFS flow) |
| Real-number model | `model/sikpa.sv`, `model/params/CORNER.svh` | `make model-params` writes the parameters |
| S-parameters | `build/touchstone/sikpa_CORNER.s2p` | `make touchstone` |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | in | 50 ohm | 60 GHz input, AC coupled |
| RFOUT | out | 50 ohm | 60 GHz output, AC coupled |
| VCC | supply | 1.9 to 2.1 V | amplifier, bias and switch supply |
| VDDL | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| VSS | ground | 0 V | ground and substrate |
| IREF | in | 100 uA into the pin | bench reference current |
| CLK | in | VDDL, 100 MHz | sequencer clock |
| EN | in | VDDL, asynchronous | 1 wakes the amplifier, 0 puts it in power-down |
| RST_N | in | VDDL, asynchronous | 0 forces power-down at once |
| READY | out | VDDL | 1 once the wake count has run out |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| VCC | 1.9 | 2.0 | 2.1 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| IREF | | 100 | | uA |
| CLK frequency | | 100 | | MHz |
| Source and load impedance | | 50 | | ohm |

Every figure below is judged at four corners of process, supply and temperature:

| Corner | Devices | Passives and HBT | VCC | VDDL | Temperature |
|---|---|---|---|---|---|
| tt | typical | typical | 2.0 V | 1.2 V | 27 C |
| slow | ss | wcs | 1.9 V | 1.08 V | 85 C |
| slow_cold | ss | wcs | 1.9 V | 1.08 V | -20 C |
| fast | ff | bcs | 2.1 V | 1.32 V | -20 C |

The power-down current is judged at fast and 85 C, and the upper Vce while waking also at fast,
1.9 V and 85 C.

## Operation

In power-down the stack, follower and mirror-copy currents are off, every HBT is off, IREF flows
into its own input device only, and the sequencer's clock is gated. When EN rises, the sequencer
samples it through two flops and raises cb_en. The level shifters then turn on the cascode-base
bias, which precharges the middle node of each cascode and brings both cascode bases to
VCB = 1.55 V + 0.5 (VCC - 2.0 V) with a wake boost on the follower. Two clock cycles later bias_en
rises, the mirror starts both stage currents, and READY follows five cycles after bias_en. EN
falling drops bias_en and READY first and cb_en two cycles later. RST_N clears every output at
once, and an interlock in the VCC domain still releases the cascode bases only after the bias lines
are down.

VCC can come up before VDDL if it ramps over 1 us or longer. A high-value pull-down on each
level-shifter latch then holds the macro asleep, and once VDDL is up RST_N keeps it there. A faster
VCC ramp with VDDL at 0 V fails: the bias_en level-shifter latch can set, and VCC then draws far
more than the power-down current until VDDL is up with RST_N low.

The wake transients of the model bench at tree 3648dec, an earlier design, which woke more slowly
than this one (row model_wake_time below), give these times after EN (`make model-params`, core and
driver extracted, EN 1 ns after a clock edge, each edge read at half its swing):

| Step | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| cb_en rises | 19.4 ns | 19.5 ns | 19.5 ns | 19.3 ns |
| bias_en rises | 39.3 ns | 39.5 ns | 39.5 ns | 39.3 ns |
| both stage currents stay within 5% (transistors) | 58.8 ns | 59.0 ns | 69.8 ns | 54.3 ns |
| gain within 1 dB of its final value (model) | 51.1 ns | 54.8 ns | 56.2 ns | 53.8 ns |

READY rises five clock cycles after bias_en, about 89 ns after EN, and the sequencer's testbench
checks at every corner's model parameters that the model's gain is then within 1 dB of its final
value. The power-down and wake rows in the table below judge the same wake at every corner from the
wake bench.

## Performance

Figures come from the run named at the top of the table. "core and driver extracted" means that
the core and the driver are simulated from their extracted layouts (capacitance only) and the
lines, the DC blocks, the decoupling and the kit's logic cells from their schematics. The model rows come from the
real-number model, fitted at each corner to transistor runs of the same corner. Row names are those
of `signoff/sikpa.limits.toml` (the specification's rows) and `signoff/sikpa.toml` (our own rows).
A blank cell is a corner that the row does not judge. The sequencer rows have no corners and stand
under tt: the testbench runs against every corner's model parameters, and the flow times the slow
and fast Liberty corners itself. The last rows are those of the drawn core alone
(`signoff/sikpa_core.toml`) and of the drawn driver alone (`signoff/driver.toml`).

<!-- results: datasheet, generated by doc/results.py from the clean-clone `.ci/run` at commit 8499e8c with an empty HOME (14 min 14 s on 8 cores; SIGNOFF OPEN for sikpa and the driver, SIGNOFF PASS for sikpa_core) -->
From the clean-clone `.ci/run` at commit 8499e8c with an empty HOME (14 min 14 s on 8 cores; SIGNOFF OPEN for sikpa and the driver, SIGNOFF PASS for sikpa_core).

| Row | Limit | tt | slow | slow_cold | fast | View | Status |
|---|---|---|---|---|---|---|---|
| s21 | at least 10 dB | 21.70 | 17.23 | 20.68 | 26.30 | core and driver extracted | met |
| s11 | at most -8 dB | -11.00 | -11.22 | -10.44 | -10.92 | core and driver extracted | met |
| mu | at least 1 | 1.069 | 1.078 | 1.071 | 1.065 | core and driver extracted | met |
| compression | -1 to 1 dB |  | 0.8496 |  |  | core and driver extracted | met |
| pae | at least 10 % | 4.894 |  |  |  | core and driver extracted | missed (stretch) |
| oip3 | at least 16 dBm | 20.91 |  |  |  | core extracted, 50 ohm source at the interstage | met (stretch) |
| dc_power | at most 90 mW | 82.00 |  |  |  | core and driver extracted | met |
| pd_current | at most 5 uA |  |  |  | 1.703 | core and driver extracted, sequencer on kit cells | met |
| wake_stage1 | at most 5 % | 0.02763 | 0.01761 | 0.03843 | 0.06227 | core and driver extracted | met |
| wake_stage2 | at most 5 % | 0.01521 | 0.008284 | 0.01194 | 0.04069 | core and driver extracted | met |
| wake_cascode_base | at most 20 mV | 0.006069 | 0.01262 | 0.01599 | 0.002247 | core and driver extracted | met |
| vce_conducting | at most 1.5 V | 1.273 | 1.166 | 1.274 | 1.382 | core and driver extracted | met |
| base_path | at most 1 kohm | 0.2565 | 0.3663 | 0.2433 | 0.1877 | core and driver extracted | met |
| function_tt | at least 10 dB | 21.63 |  |  |  | core and driver extracted | met |
| function | at least 10 dB | 21.63 | 17.13 | 20.54 | 26.24 | core and driver extracted | met |
| model_s21 | at most 1 dB | 0.04186 | 0.04752 | 0.08102 | 0.04197 | model, fitted to the core and driver extracted | met |
| sequencer_bench | at most 0 | 0 |  |  |  | RTL and model in Icarus | met |
| sequencer_reset | at most 0 | 0 |  |  |  | RTL and model in Icarus | met |
| sequencer_setup | at least 0 ns | 7.005 |  |  |  | routed sequencer | met |
| sequencer_hold | at least 0 ns | 0.1033 |  |  |  | routed sequencer | met |
| sequencer_route | at most 0 | 0 |  |  |  | routed sequencer | met |
| sleep_vce | at most 1.5 V | 1.251 | 1.131 | 1.237 | 1.356 | core and driver extracted | met (stretch) |
| ringing | at most 0.1 | 9.32e-06 | 0.000166 | 2.55e-06 | 1.89e-05 | core and driver extracted | met (stretch) |
| supply_order_current | at most 5 uA | 0.002829 | 0.004372 | 0.002288 | 0.002494 | core and driver extracted, sequencer on kit cells | met |
| supply_order_current_hot | at most 5 uA |  |  |  | 0.007074 | core and driver extracted, sequencer on kit cells | met |
| supply_order_enables | at most 10 % | 0.000252 | 0.000483 | 0.000262 | 0.000143 | core and driver extracted, sequencer on kit cells | met |
| supply_order_asleep | at most 5 uA | 1.183 | 1.039 | 1.039 | 1.379 | core and driver extracted, sequencer on kit cells | met |
| supply_order_asleep_hot | at most 5 uA |  |  |  | 1.692 | core and driver extracted, sequencer on kit cells | met |
| vcc_ramp_vce | at most 1.5 V | 1.276 | 1.149 | 1.273 | 1.384 | core and driver extracted | met |
| vcc_ramp_awake | at most 1 | 0.001795 | 0.002514 | 0.004543 | 0.00081 | core and driver extracted | met |
| bias_driver | at most 10 % | 1.917 | 3.104 | 4.525 | 3.938 | core and driver extracted | met |
| bias_output | at most 10 % | 0.07061 | 0.5161 | 0.9197 | 1.139 | core and driver extracted | met |
| bias_driver_mismatch | at most 10 % | 8.828 |  |  |  | core and driver extracted | met |
| bias_output_mismatch | at most 10 % | 5.645 |  |  |  | core and driver extracted | met |
| device_spread | at most 15 % |  | 11.45 |  | 11.11 | core and driver extracted | met |
| stage_current_smooth | at most 0.5 % | 0.01078 | 0.01737 | 0.01737 | 0.008255 | core and driver extracted | met |
| vce_conducting_hot_low | at most 1.5 V |  |  |  | 1.165 | core and driver extracted | met |
| upper_vce | at most 1.45 V | 1.241 | 1.122 | 1.226 | 1.345 | core and driver extracted | met (stretch) |
| upper_vce_mismatch | at most 1.45 V | 1.251 |  |  |  | core and driver extracted | met (stretch) |
| s22 | at most -8 dB | -9.138 | -8.603 | -8.630 | -8.727 | core and driver extracted | met |
| s21_tilt | at most 2 dB | 0.9482 | 1.065 | 1.698 | 0.9953 | core and driver extracted | met (stretch) |
| wake_vcb_at_bias_en | at most 30 mV | 1.154 | 11.59 | 7.444 | 7.901 | core and driver extracted | met (stretch) |
| wake_start_current | at most 1 uA | 4.78e-10 | 6.91e-10 | 5.85e-10 | 6.28e-10 | core and driver extracted | met (stretch) |
| wake_start_vcb | at most 10 mV | 6.96e-06 | 3.74e-05 | 5.55e-06 | 4.97e-06 | core and driver extracted | met (stretch) |
| wake_start_shifters | at most 10 % | 2.98e-08 | 9.94e-07 | 2.51e-10 | 6.28e-09 | core and driver extracted | met (stretch) |
| wake_start_op | at most 0 | 0 | 0 | 0 | 0 | core and driver extracted | met (stretch) |
| model_op1db_slow | at least 6 dBm |  | 6.679 |  |  | model, fitted to the core and driver extracted | met |
| model_op1db | at most 0.5 dB | 0.1534 | 0.1094 | 0.2212 | 0.1032 | model, fitted to the core and driver extracted | met (stretch) |
| model_wake | at most 10 ns | 0.2194 | 0.02313 | 0.03930 | 0.2121 | model, fitted to the core and driver extracted | met (stretch) |
| model_wake_time | at most 100 ns | 45.33 | 54.00 | 61 | 49.50 | model, fitted to the core and driver extracted | met (stretch) |
| sequencer_density | at most 0 | 15 |  |  |  | routed sequencer | missed (stretch) |
| core_vce_conducting (sikpa_core) | at most 1.5 V | 1.274 | 1.166 | 1.274 | 1.382 | core extracted | met |
| driver_p1db (driver) | at least 6 dBm |  | 4.265 |  |  | core and driver extracted | missed |

| Row | What it judges |
|---|---|
| s21 | S21 at 60 GHz, whole amplifier from ngspice .ac with 50 ohm ports, output stage extracted once drawn |
| s11 | worst \|S11\| from 57 to 64 GHz, whole amplifier on transistors |
| mu | least Edwards-Sinsky stability factor mu from 1 to 110 GHz, whole amplifier on transistors (must stay above 1) |
| compression | S21 less the gain at the drive giving 6 dBm out at 60 GHz, within 1 dB either way (compression or expansion), from a 3 ns whole-amplifier transient started at its operating point |
| pae | power-added efficiency at 6 dBm output, whole amplifier |
| oip3 | output third-order intercept from a two-tone transient with 1 GHz spacing on the extracted output stage |
| dc_power | DC power from every supply at typical, taken from a transient, over fixed-seed mismatch samples |
| pd_current | power-down current of VCC and VDDL together, bench reference excluded |
| wake_stage1 | largest error of the driver stage current from 100 ns after enable to the end, as a share of its settled value |
| wake_stage2 | largest error of the output stage current from 100 ns after enable to the end, as a share of its settled value |
| wake_cascode_base | largest error of the cascode base from 100 ns after enable to the end; 200 ns whole-circuit transient, sequencer in d_cosim |
| vce_conducting | highest collector-emitter voltage of any conducting HBT, in power-down and while waking |
| base_path | highest DC resistance from the base of any HBT that stands off or swings beyond 1.5 V to a rail, awake and in power-down |
| function_tt | gain at 60 GHz of the whole circuit, woken by its sequencer, from a transient |
| function | gain at 60 GHz of the whole circuit, woken by its sequencer, from a transient, at every corner |
| model_s21 | model S21 at 60 GHz against the transistors' S21, model fitted at the same corner |
| sequencer_bench | failed checks of the self-checking sequencer bench around the model |
| sequencer_reset | outputs that are unknown after reset in Icarus |
| sequencer_setup | worst setup slack of the routed sequencer at slow and fast with a 5% derate |
| sequencer_hold | worst hold slack of the routed sequencer at slow and fast with a 5% derate |
| sequencer_route | detailed-route and DRC violations of the routed sequencer |
| sleep_vce | highest collector-emitter voltage of any conducting HBT on entering power-down by EN, by RST_N, and by RST_N with bias_en 1 ns late |
| ringing | late over early ringing after current kicks at the interstage and both middle nodes, awake |
| supply_order_current | VCC current with VCC ramped over 1 us and VDDL at 0 V, after VCC has settled |
| supply_order_current_hot | VCC current with VCC ramped over 1 us and VDDL at 0 V, fast devices at 2.1 V and 85 C |
| supply_order_enables | con, coff, bon and boff with VCC ramped over 1 us and VDDL at 0 V, worst distance from their asleep rail as a share of VCC |
| supply_order_asleep | current of VCC and VDDL together once VDDL is up with RST_N low and the clock running |
| supply_order_asleep_hot | current of VCC and VDDL together once VDDL is up with RST_N low, fast devices at 2.1 V and 85 C |
| vcc_ramp_vce | highest collector-emitter voltage of any conducting HBT as VCC ramps in over 20 ns under a sequencer that has already raised both enables, and until the macro has settled awake |
| vcc_ramp_awake | largest error over the last 10 ns of the VCC ramp run against the awake operating point, as a share of its band: 5 % of each stage current, 20 mV of each cascode base |
| bias_driver | driver current against its typical 12 mA |
| bias_output | output stage current against its typical 24 mA |
| bias_driver_mismatch | driver current against its typical 12 mA, over mismatch samples |
| bias_output_mismatch | output stage current against its typical 24 mA, over mismatch samples |
| device_spread | output stage lower device current above the stage's mean device current, awake, self-heating on, over mismatch samples |
| stage_current_smooth | largest departure of the output stage current from a quadratic in temperature, from 85 C down to -20 C |
| vce_conducting_hot_low | highest collector-emitter voltage of any conducting HBT while waking, fast devices at 1.9 V and 85 C |
| upper_vce | DC collector-emitter voltage of the upper cascode devices, awake |
| upper_vce_mismatch | DC collector-emitter voltage of the upper cascode devices, awake, over mismatch samples |
| s22 | worst \|S22\| from 57 to 64 GHz, whole amplifier on transistors |
| s21_tilt | largest less smallest S21 from 57 to 64 GHz |
| wake_vcb_at_bias_en | cascode base error against its settled value at the bias_en edge |
| wake_start_current | largest stage current before enable, in the wake run |
| wake_start_vcb | highest cascode base before enable, in the wake run |
| wake_start_shifters | level-shifter outputs before enable, distance from their rail as a share of VCC |
| wake_start_op | 1 where the wake run's operating point needed ngspice's transient fallback |
| model_op1db_slow | output power at 1 dB compression of the model fitted at slow, from a drive sweep of the model |
| model_op1db | model OP1dB against the transistors' OP1dB read between the points of the stepped drive sweep |
| model_wake | model wake time against the transistors', both stage currents within 5% of settled, from the same wake run |
| model_wake_time | time from EN until both stage currents of the model stay within 5% of their settled values |
| sequencer_density | markers of the kit's global and 800 um tile density rules on the routed sequencer block, before chip fill |
| core_vce_conducting (sikpa_core) | highest collector-emitter voltage of any conducting HBT of the extracted core, alone with its real loads, from power-down through its enable edges to awake and back |
| driver_p1db (driver) | driver output power into the interstage at 1 dB compression of its own gain, from a drive sweep of the whole amplifier at 60 GHz |
<!-- end results -->

## Limitations

These are not met, or not covered:

- The stretch row for power-added efficiency (10% at 6 dBm out, typical) prints 4.89% in the run of
  the table. Both stages run in class A: at 60 GHz the output stage's transconductance saturates
  with its current, so a class-AB stage at 12 mA gives up 1.2 to 1.6 dB of gain at the 6 dBm point
  at slow (design notes, "Class AB gives up gain at 60 GHz"). The attempts at lower currents are
  patches of `benches/attempts/` with their matches retuned; their `make efficiency` record is
  still from an earlier design.
- At slow the gain drop at 6 dBm out is 0.85 dB, against the 0.7 dB margin that the design aims to
  keep under the 1 dB limit, and at the ss_bcs crossing (ss devices, bcs passives, 1.9 V, 85 C) it
  is 1.003 dB (`signoff sim` compress at ss_bcs on a2d735b, core and driver extracted). OP1dB at slow
  is 6.46 dBm against the 7 dBm design target (`signoff sim` compress at slow on a2d735b, core and
  driver extracted). The output match loses about
  1.8 dB on the drawn collector.
- The driver's P1dB into its interstage at slow (row driver_p1db) is under the 6 dBm of its design
  budget; the table gives the figure of this run.
- The routed sequencer shows 15 markers of the kit's density rules (global Activ, GatPoly and metal
  density, and 800 um tiles), printed by the stretch row sequencer_density. The block is 120 um
  square and mostly empty, and fill is left to the chip. Routing and the rest of the DRC deck are
  clean (row sequencer_route).
- Over the 8 mismatch samples at tt the driver current is at worst 8.83% from its typical 12 mA in
  the run of the table (core and driver extracted) and 5.71% with the amplifier from its schematic
  (`signoff sim signoff/sikpa.toml bias --corner tt --samples 8 --schematic` at a2d735b); the
  drawn and the schematic devices take their draws in a different order. Over 30 samples on the
  schematic the output stage's current spreads with a sigma of 4.0%, so 3 sigma misses the 7% aim
  of `make mismatch` (mismatch_aim in signoff/pending).
- The model's compression curve past about 3 dB of compression, its turn-off, and the scaling of
  gain and saturation with the stage currents while waking are not fitted to transistor runs.

## Curves

![S-parameters at every corner](plots/sparam.png)

S-parameters from 1 to 110 GHz, from the sparam bench's ngspice .ac with 50 ohm ports, core and
driver extracted. From `make touchstone` on signoff/sikpa.toml at tree 3648dec (run folders listed
in `plots/sources.txt`); `make plots` draws it. Tree 3648dec is an earlier design than the run of
the table: its output stage, references and matches have changed since, and these curves and the
model's fit below have not yet been run again (records_stale in signoff/pending).

![Compression at every corner](plots/compression.png)

Output power and gain against input power at 60 GHz. The lines are the real-number model and the
points the transistor transients it was fitted to, core and driver extracted. From `make
model-params` on signoff/sikpa.toml at tree 3648dec, the run that wrote the committed
`model/params/`; `make plots` draws it. Past about 3 dB of compression the model's curve is
extrapolated, because the transistor sweep stops at 3.0 to 3.7 dB.

![Wake from EN](plots/wake.png)

The wake from EN at every corner. The top panel is the model's small-signal gain, and the bottom
panel the VCC current of the model and of the transistors, with the transistor stage currents.
Both come from the same runs as the compression curves.

![The drawn core](layout_core.png)

sikpa_core as one wired cell (`make layout-png`). From left to right: the cascode-base bias over
the driver's feeds, the bias mirror with its references along the bottom, and the output stage
with its feeds and the power-down switches above it. Metal4 buses run along the top.

![The routed sequencer](sequencer_routed.png)

The sequencer after the stock ORFS flow, 120 um square with an 85 um core
(`make sequencer-png`).

## Real-number model

`model/sikpa.sv` holds module sikpa_model with ports cb_en and bias_en (from the sequencer),
rfin_v (peak amplitude of the wave into RFIN), rfout_v (peak amplitude into the 50 ohm load) and
icc_a (VCC current).

The parameter files committed in `model/params/` come from tree 3648dec, an earlier design. Their
gain at 60 GHz is 1.7 to 2.3 dB above this design's S21 at tt, slow and slow_cold (row s21 in the
table under Performance, core and driver extracted), which is outside the specification's 1 dB,
until `make model-params` is run again. The model_s21 row judges the parameters that the model
bench fits in the CI run.

Compile the model with the parameters of one corner:

    iverilog -g2012 -DSIKPA_PARAMS='"model/params/slow.svh"' model/sikpa.sv ...

The output follows a Rapp curve, Vout = G Vin / (1 + (G Vin / Vsat)^2p)^(1/2p), whose small-signal
gain G and saturation Vsat are fitted to the transistor sweep. While waking, each stage current
follows a 1 ns table taken from the transistor wake run, each stage's voltage gain scales with its
current, and Vsat with the output stage's current. These two scalings and the 2 ns turn-off are
assumed, not fitted. Asleep, the output is the leak of the asleep amplifier's .ac.

The fit of `make model-params` at tree 3648dec, at each corner, against the transistor runs it
came from (core and driver extracted):

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| S21 at 60 GHz, transistors' .ac | 23.45 dB | 19.54 dB | 22.51 dB | 27.13 dB |
| small-signal gain, model | 23.40 dB | 19.48 dB | 22.44 dB | 27.11 dB |
| Rapp Vsat into 50 ohm | 1.26 V | 1.09 V | 1.24 V | 1.38 V |
| Rapp p | 1.67 | 1.43 | 1.70 | 1.82 |
| OP1dB, model | 9.05 dBm | 6.94 dBm | 9.00 dBm | 10.26 dBm |
| OP1dB, transistor sweep | 8.94 dBm | 6.67 dBm | 8.90 dBm | 10.14 dBm |
| wake time, model (stage currents within 5%) | 58.4 ns | 59.0 ns | 69.9 ns | 54.0 ns |
| gain asleep | -57.3 dB | -54.8 dB | -54.3 dB | -59.6 dB |

The transistor sweep holds each of six drive levels for 1 ns, which reads slightly less compression
than the compress bench's 3 ns runs: at slow the compress bench gives OP1dB 6.64 dBm (run of the
table above) against the sweep's 6.67 dBm. The model's OP1dB sits 0.10 to 0.27 dB above the
sweep's, partly because the model refers compression to its own small-signal gain. In CI the model bench fits the model again at each
corner and prints these figures, and the rows model_s21, model_op1db_slow, model_op1db, model_wake
and model_wake_time judge them.
