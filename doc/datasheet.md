# sikpa datasheet

sikpa is a 60 GHz power-amplifier driver macro for a time-division transceiver on IHP SG13G2. Two
npn13G2 cascode stages, matched with slow-wave shielded coplanar lines, deliver at least 6 dBm at
1 dB compression into 50 ohm with about 19 dB of gain at the slow corner. Between bursts the macro
sleeps at under 2 uA (1.70 uA at fast and 85 C), and a small SystemVerilog sequencer wakes it in a
fixed order (cascode bases first, then the stage currents), so that it is back to its full gain
well within 100 ns of EN.

The macro comes in these views:

| View | Where | Made by |
|---|---|---|
| SPICE top level, amplifier with its synthesised sequencer | `cells/sikpa_top.sp` | hand-written, with `make seq` for the gate netlist |
| Drawn core (output stage, bias mirror, cascode-base bias, power-down switches) | `build/layout/*.gds` | `make layout` |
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

The wake transients of the model bench (`make model-params`, core extracted, EN 1 ns after a clock
edge) give these times after EN:

| Step | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| cb_en rises | 19.2 ns | 19.3 ns | 19.3 ns | 19.2 ns |
| bias_en rises | 39.2 ns | 39.3 ns | 39.3 ns | 39.2 ns |
| both stage currents stay within 5% (transistors) | 67.7 ns | 72.4 ns | 74.8 ns | 64.1 ns |
| gain within 1 dB of its final value (model) | 66.2 ns | 70.0 ns | 68.5 ns | 60.9 ns |

READY rises five clock cycles after bias_en, about 89 ns after EN, and the sequencer's testbench
checks at every corner's model parameters that the model's gain is then within 1 dB of its final
value. The power-down and wake rows in the table below judge the same wake at every corner from the
wake bench.

## Performance

Figures come from the run named at the top of the table. "core extracted" means that the core's
four leaf blocks are simulated from their extracted layouts (capacitance only) and the driver, the
lines, the DC blocks and the decoupling from their schematics. The model rows come from the
real-number model, fitted at each corner to transistor runs of the same corner. Row names are those
of `signoff/sikpa.limits.toml` (the specification's rows) and `signoff/sikpa.toml` (our own rows).
A blank cell is a corner that the row does not judge. The sequencer rows have no corners and stand
under tt: the testbench runs against every corner's model parameters, and the flow times the slow
and fast Liberty corners itself. The last row is that of the drawn core alone
(`signoff/sikpa_core.toml`).

<!-- results: datasheet, generated by doc/results.py from the clean-clone `.ci/run` at commit c4ce2c3 with an empty HOME (28 min 41 s on 8 cores) -->
From the clean-clone `.ci/run` at commit c4ce2c3 with an empty HOME (28 min 41 s on 8 cores).

| Row | Limit | tt | slow | slow_cold | fast | View | Status |
|---|---|---|---|---|---|---|---|
| s21 | at least 10 dB | 22.57 | 18.99 | 21.52 | 25.38 | core extracted | met |
| s11 | at most -8 dB | -10.88 | -10.86 | -11.31 | -10.10 | core extracted | met |
| mu | at least 1 | 1.082 | 1.082 | 1.082 | 1.082 | core extracted | met |
| compression | at most 1 dB |  | 0.6695 |  |  | core extracted | met |
| pae | at least 10 % | 4.644 |  |  |  | core extracted | missed (stretch) |
| oip3 | at least 16 dBm | 20.64 |  |  |  | output stage extracted | met (stretch) |
| dc_power | at most 90 mW | 88.88 |  |  |  | core extracted | met |
| pd_current | at most 5 uA |  |  |  | 1.704 | core extracted, sequencer on kit cells | met |
| wake_stage1 | at most 5 % | 0.2462 | 0.1925 | 0.2404 | 0.4126 | core extracted | met |
| wake_stage2 | at most 5 % | 0.01351 | 0.1620 | 0.02488 | 0.06508 | core extracted | met |
| wake_cascode_base | at most 20 mV | 0.02408 | 0.02409 | 0.03234 | 0.01533 | core extracted | met |
| vce_conducting | at most 1.5 V | 1.287 | 1.276 | 1.269 | 1.384 | core extracted | met |
| base_path | at most 1 kohm | 0.2565 | 0.3663 | 0.2433 | 0.1877 | core extracted | met |
| function_tt | at least 10 dB | 22.47 |  |  |  | core extracted | met |
| function | at least 10 dB | 22.47 | 18.83 | 21.39 | 25.31 | core extracted | met |
| model_s21 | at most 1 dB | 0.02227 | 0.07545 | 0.06056 | 0.01031 | model, fitted to the core extracted | met |
| sequencer_bench | at most 0 | 0 |  |  |  | RTL and model in Icarus | met |
| sequencer_reset | at most 0 | 0 |  |  |  | RTL and model in Icarus | met |
| sequencer_setup | at least 0 ns | 7.005 |  |  |  | routed sequencer | met |
| sequencer_hold | at least 0 ns | 0.1033 |  |  |  | routed sequencer | met |
| sequencer_route | at most 0 | 0 |  |  |  | routed sequencer | met |
| sleep_vce | at most 1.5 V | 1.280 | 1.329 | 1.264 | 1.375 | core extracted | met (stretch) |
| ringing | at most 0.1 | 0.0004 | 0.001517 | 0.000264 | 0.004774 | core extracted | met (stretch) |
| bias_driver | at most 10 % | 1.014 | 0.2016 | 0.8751 | 0.07461 | core extracted | met |
| bias_output | at most 10 % | 0.8411 | 3.464 | 1.506 | 1.535 | core extracted | met |
| bias_driver_mismatch | at most 10 % | 9.991 |  |  |  | core extracted | met |
| bias_output_mismatch | at most 10 % | 5.907 |  |  |  | core extracted | met |
| vce_conducting_hot_low | at most 1.5 V |  |  |  | 1.184 | core extracted | met |
| upper_vce | at most 1.45 V | 1.280 | 1.171 | 1.264 | 1.375 | core extracted | met (stretch) |
| upper_vce_mismatch | at most 1.45 V | 1.297 |  |  |  | core extracted | met (stretch) |
| wake_vcb_at_bias_en | at most 30 mV | 4.874 | 7.102 | 4.666 | 4.555 | core extracted | met (stretch) |
| wake_start_current | at most 1 uA | 1.24e-09 | 9.71e-10 | 2e-09 | 8.38e-10 | core extracted | met (stretch) |
| wake_start_vcb | at most 10 mV | 3.88e-06 | 3.31e-05 | 2.78e-06 | 2.62e-06 | core extracted | met (stretch) |
| wake_start_shifters | at most 10 % | 3.01e-08 | 1.01e-06 | 2.54e-10 | 6.33e-09 | core extracted | met (stretch) |
| wake_start_op | at most 0 | 0 | 0 | 0 | 0 | core extracted | met (stretch) |
| model_op1db_slow | at least 6 dBm |  | 7.631 |  |  | model, fitted to the core extracted | met |
| model_op1db | at most 0.5 dB | 0.1272 | 0.1923 | 0.2331 | 0.2301 | model, fitted to the core extracted | met (stretch) |
| model_wake | at most 10 ns | 0.1802 | 0.3020 | 0.2809 | 0.1845 | model, fitted to the core extracted | met (stretch) |
| model_wake_time | at most 100 ns | 67.53 | 72.06 | 74.54 | 63.96 | model, fitted to the core extracted | met (stretch) |
| sequencer_density | at most 0 | 15 |  |  |  | routed sequencer | missed (stretch) |
| core_vce_conducting (core) | at most 1.5 V | 1.287 | 1.328 | 1.269 | 1.384 | core extracted | met |

| Row | What it judges |
|---|---|
| s21 | S21 at 60 GHz, whole amplifier from ngspice .ac with 50 ohm ports, output stage extracted once drawn |
| s11 | worst \|S11\| from 57 to 64 GHz, whole amplifier on transistors |
| mu | least Edwards-Sinsky stability factor mu from 1 to 110 GHz, whole amplifier on transistors (must stay above 1) |
| compression | S21 less the gain at the drive giving 6 dBm out at 60 GHz, from a 3 ns whole-amplifier transient started at its operating point |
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
| bias_driver | driver current against its typical 12 mA |
| bias_output | output stage current against its typical 24 mA |
| bias_driver_mismatch | driver current against its typical 12 mA, over mismatch samples |
| bias_output_mismatch | output stage current against its typical 24 mA, over mismatch samples |
| vce_conducting_hot_low | highest collector-emitter voltage of any conducting HBT while waking, fast devices at 1.9 V and 85 C |
| upper_vce | DC collector-emitter voltage of the upper cascode devices, awake |
| upper_vce_mismatch | DC collector-emitter voltage of the upper cascode devices, awake, over mismatch samples |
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
| core_vce_conducting (core) | highest collector-emitter voltage of any conducting HBT of the extracted core, alone with its real loads, from power-down through its enable edges to awake and back |
<!-- end results -->

## Limitations

These are not met, or not covered:

- The stretch row for power-added efficiency (10% at 6 dBm out, typical) prints 4.64% in the run of the table. The
  output stage runs in class A, and class-AB bias of the output stage would be the lever.
- The routed sequencer shows 15 markers of the kit's density rules (global Activ, GatPoly and metal
  density, and 800 um tiles), printed by the stretch row sequencer_density. The block is 120 um
  square and mostly empty, and fill is left to the chip. Routing and the rest of the DRC deck are
  clean (row sequencer_route).
- At ss devices with bcs passives (1.9 V, 85 C), a crossing of the ranges outside CI, ngspice finds
  no operating point for the standoff and system benches with the core extracted
  (`doc/records/crossings.md`). Every other bench meets its rows at that crossing and at the three
  other crossings.
- The output match is loose. No row judges S22, and the Touchstone files of `make touchstone` give
  a worst abs(S22) from 57 to 64 GHz of -3.6 dB at fast, -4.8 dB at tt, -6.0 dB at slow_cold and
  -6.4 dB at slow.
- The model's compression curve past about 3 dB of compression, its turn-off, and the scaling of
  gain and saturation with the stage currents while waking are not fitted to transistor runs.

## Curves

![S-parameters at every corner](plots/sparam.png)

S-parameters from 1 to 110 GHz, from the sparam bench's ngspice .ac with 50 ohm ports, core
extracted. From `make touchstone` on signoff/sikpa.toml (run folders in `build/touchstone/runs/`, listed in `plots/sources.txt`), the same circuits as in the run of the table above; `make plots` draws it.

![Compression at every corner](plots/compression.png)

Output power and gain against input power at 60 GHz. The lines are the real-number model and the
points the transistor transients it was fitted to, core extracted. From `make model-params` on signoff/sikpa.toml, the run that wrote the committed `model/params/`; `make plots` draws it. Past about 3 dB of
compression the model's curve is extrapolated, because the transistor sweep stops at 2 to 2.5 dB.

![Wake from EN](plots/wake.png)

The wake from EN at every corner. The top panel is the model's small-signal gain, and the bottom
panel the VCC current of the model and of the transistors, with the transistor stage currents.
Both come from the same runs as the compression curves.

![The drawn core](layout_core.png)

The core's four leaf blocks, from left to right pd_switches, cascode_bias, bias_mirror and
output_stage (`make layout-png`).

![The routed sequencer](sequencer_routed.png)

The sequencer after the stock ORFS flow, 120 um square with an 85 um core
(`make sequencer-png`).

## Real-number model

`model/sikpa.sv` holds module sikpa_model with ports cb_en and bias_en (from the sequencer),
rfin_v (peak amplitude of the wave into RFIN), rfout_v (peak amplitude into the 50 ohm load) and
icc_a (VCC current). Compile it with the parameters of one corner:

    iverilog -g2012 -DSIKPA_PARAMS='"model/params/slow.svh"' model/sikpa.sv ...

The output follows a Rapp curve, Vout = G Vin / (1 + (G Vin / Vsat)^2p)^(1/2p), whose small-signal
gain G and saturation Vsat are fitted to the transistor sweep. While waking, each stage current
follows a 1 ns table taken from the transistor wake run, each stage's voltage gain scales with its
current, and Vsat with the output stage's current. These two scalings and the 2 ns turn-off are
assumed, not fitted. Asleep, the output is the leak of the asleep amplifier's .ac.

The fit of `make model-params`, at each corner, against the transistor runs it came from:

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| S21 at 60 GHz, transistors' .ac | 22.57 dB | 18.99 dB | 21.52 dB | 25.38 dB |
| small-signal gain, model | 22.55 dB | 18.91 dB | 21.46 dB | 25.39 dB |
| Rapp Vsat into 50 ohm | 1.60 V | 1.25 V | 1.44 V | 2.28 V |
| Rapp p | 1.22 | 1.34 | 1.40 | 1.01 |
| OP1dB, model | 9.07 dBm | 7.63 dBm | 9.16 dBm | 10.44 dBm |
| OP1dB, transistor sweep | 8.95 dBm | 7.44 dBm | 8.93 dBm | 10.21 dBm |
| wake time, model (stage currents within 5%) | 67.5 ns | 72.1 ns | 74.5 ns | 64.0 ns |
| gain asleep | -43.6 dB | -38.9 dB | -38.6 dB | -49.8 dB |

The transistor sweep holds each of six drive levels for 1 ns, which reads slightly less compression
than the compress bench's 3 ns runs: at slow the compress bench gives OP1dB 7.31 dBm against the
sweep's 7.44 dBm. The model's OP1dB sits 0.13 to 0.23 dB above the sweep's, partly because the model
refers compression to its own small-signal gain. In CI the model bench fits the model again at each
corner and prints these figures, and the rows model_s21, model_op1db_slow, model_op1db, model_wake
and model_wake_time judge them.
