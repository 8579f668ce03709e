# sikpa

sikpa is a 60 GHz power-amplifier driver macro for a time-division transceiver on IHP SG13G2. Two
npn13G2 cascode stages take a 50 ohm input to at least 6 dBm at 1 dB compression into 50 ohm, from
1.9 to 2.1 V and -20 to 85 C. The amplifier sleeps between bursts and wakes within 100 ns under a
small SystemVerilog sequencer, which raises the cascode bases before the stage currents. Matching
uses slow-wave shielded coplanar lines (S-CPW), modelled as RLRC ladders with a Q of 20 at 60 GHz.

```
            VDDL   CLK EN RST_N
              |      |  |  |
              |   +-----------+   cb_en, bias_en                READY
              +---| sequencer |-----------------+
              |   +-----------+                 |
              |                                 v
              |   +-----------------------------------------------+
              +-->| pd_switches: level shifters, interlock, pulls |
                  +-----------------------------------------------+
                        |                 |
 IREF -->[ bias_mirror, rppd ballast ]  [ cascode_bias: diode, hv PMOS followers, cmim ]
              |            |                 |                 |
            bias1        bias2              vcb1              vcb2
              v            v                 v                 v
 RFIN -->[ input match ]->[ driver ]->[ interstage ]->[ output_stage ]->[ output match ]--> RFOUT
          S-CPW, rfcmim    12 mA       S-CPW, rfcmim    24 mA             S-CPW, rfcmim
```

The drawn core (`sikpa_core`) holds the output stage, the bias mirror, the cascode-base bias and the
power-down switches. The driver, the lines, the DC blocks and the supply decoupling stay in the
schematic. Every block is a hand-written SPICE subcircuit in `cells/`, the lines are generated from
`lines/lines.toml` by `lines/scpw.py`, the core's four leaf blocks are drawn by the KLayout script
`layout/core.py` from the kit's PCells, and the sequencer is `rtl/sequencer.sv`. The macro's top
level, with the synthesised sequencer on the kit's cells, is `cells/sikpa_top.sp`. A real-number
model of the amplifier, `model/sikpa.sv`, is fitted at each corner by the model bench, and the
sequencer's self-checking testbench (`rtl/bench/`) runs it against every corner's parameters.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | in | 50 ohm | 60 GHz input, AC coupled |
| RFOUT | out | 50 ohm | 60 GHz output, AC coupled |
| VCC | supply | 1.9 to 2.1 V | amplifier, bias and switch supply |
| VDDL | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| VSS | ground | 0 V | ground and substrate |
| IREF | in | 100 uA into the pin | bench reference current |
| CLK | in | VDDL, 100 MHz | bench clock |
| EN | in | VDDL | 1 wakes the amplifier, 0 puts it in power-down |
| RST_N | in | VDDL | 0 forces power-down |
| READY | out | VDDL | 1 once the wake count has run out |

## Layout

![The four leaf blocks of sikpa_core](doc/layout_core.png)

From left to right: pd_switches, cascode_bias, bias_mirror and output_stage. Each leaf block is a GDS
cell of its own, drawn by `layout/core.py` with one module a block (`make layout` writes them into
`build/layout/`, and `make layout-png` redraws the picture above). The top cell only places the four
blocks; the wiring between them stays in `cells/sikpa_core.sp` with its estimated loads, and the
amplifier's benches simulate each leaf from its extracted netlist.

The output stage's three lower and three upper devices stand in two rows, with each upper base's
rsil stopper and 10 um cap_rfcmim right at its device, and the emitter strap runs out on both sides
of the row. In bias_mirror the 36 driver copies, the 22 output stage copies and the copy line's own
two units share one centre across three rows of 20, with dummies at the row ends, and each stage's
three reference devices sit at their own end of the npn row, the output stage's towards the output
stage. `signoff run signoff/sikpa_core.toml` holds all four clean in DRC and LVS and runs corewake,
the core's enable edges with every HBT scanned.

Sizes are those that `make layout` prints, and device counts those that LVS matches in
`signoff run signoff/sikpa_core.toml --only lvs -v` on this commit.

| Block | Size (um) | Devices |
|---|---|---|
| output_stage | 93.85 x 43.50 | 12 |
| pd_switches | 60.23 x 59.53 | 26 |
| bias_mirror | 151.25 x 190.69 | 96 |
| cascode_bias | 138.45 x 200.11 | 59 |

The sequencer goes through the kit's stock ORFS flow with `flow/run.sh` (slow and fast Liberty, a
5% derate), and `make sequencer-png` draws the routed block into `doc/sequencer_routed.png`.

## Results

The datasheet, `doc/datasheet.md`, gives every row at every corner with its curves. The table below
holds the worst value of each row over the corners, from the same run. "core extracted" means that
the core's four leaf blocks are simulated from their extracted layouts (capacitance only) and the
driver, the lines, the DC blocks and the decoupling from their schematics; signoff itself prints
such rows as "met on the schematic" because the driver stays a schematic. The model rows come from
the real-number model fitted at each corner, and the sequencer rows from its RTL in Icarus and its
routed layout. The corners are tt (2.0 V, 27 C), slow (ss, 1.9 V, 85 C), slow_cold (ss, 1.9 V,
-20 C) and fast (ff, 2.1 V, -20 C), with the kit's worst or best passive and HBT corners beside them.

<!-- results: readme, generated by doc/results.py from the clean-clone `.ci/run` at commit c4ce2c3 with an empty HOME (28 min 41 s on 8 cores) -->
From the clean-clone `.ci/run` at commit c4ce2c3 with an empty HOME (28 min 41 s on 8 cores).

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| s21 | at least 10 dB | 18.99 dB | slow | core extracted | met |
| s11 | at most -8 dB | -10.10 dB | fast | core extracted | met |
| mu | at least 1 | 1.082 | fast | core extracted | met |
| compression | at most 1 dB | 0.6695 dB | slow | core extracted | met |
| pae | at least 10 % | 4.644 % | tt | core extracted | missed (stretch) |
| oip3 | at least 16 dBm | 20.64 dBm | tt | output stage extracted | met (stretch) |
| dc_power | at most 90 mW | 88.88 mW | tt sample 2 | core extracted | met |
| pd_current | at most 5 uA | 1.704 uA | fast temp=85 | core extracted, sequencer on kit cells | met |
| wake_stage1 | at most 5 % | 0.4126 % | fast | core extracted | met |
| wake_stage2 | at most 5 % | 0.1620 % | slow | core extracted | met |
| wake_cascode_base | at most 20 mV | 0.03234 mV | slow_cold | core extracted | met |
| vce_conducting | at most 1.5 V | 1.384 V | fast | core extracted | met |
| base_path | at most 1 kohm | 0.3663 kohm | slow | core extracted | met |
| function_tt | at least 10 dB | 22.47 dB | tt | core extracted | met |
| function | at least 10 dB | 18.83 dB | slow | core extracted | met |
| model_s21 | at most 1 dB | 0.07545 dB | slow | model, fitted to the core extracted | met |
| sequencer_bench | at most 0 | 0 | tt | RTL and model in Icarus | met |
| sequencer_reset | at most 0 | 0 | tt | RTL and model in Icarus | met |
| sequencer_setup | at least 0 ns | 7.005 ns | tt | routed sequencer | met |
| sequencer_hold | at least 0 ns | 0.1033 ns | tt | routed sequencer | met |
| sequencer_route | at most 0 | 0 | tt | routed sequencer | met |
| sleep_vce | at most 1.5 V | 1.375 V | fast | core extracted | met (stretch) |
| ringing | at most 0.1 | 0.004774 | fast | core extracted | met (stretch) |
| bias_driver | at most 10 % | 1.014 % | tt | core extracted | met |
| bias_output | at most 10 % | 3.464 % | slow | core extracted | met |
| bias_driver_mismatch | at most 10 % | 9.991 % | tt sample 2 | core extracted | met |
| bias_output_mismatch | at most 10 % | 5.907 % | tt sample 4 | core extracted | met |
| vce_conducting_hot_low | at most 1.5 V | 1.184 V | fast temp=85 vdd=1.9 | core extracted | met |
| upper_vce | at most 1.45 V | 1.375 V | fast | core extracted | met (stretch) |
| upper_vce_mismatch | at most 1.45 V | 1.297 V | tt sample 7 | core extracted | met (stretch) |
| wake_vcb_at_bias_en | at most 30 mV | 7.102 mV | slow | core extracted | met (stretch) |
| wake_start_current | at most 1 uA | 2e-09 uA | slow_cold | core extracted | met (stretch) |
| wake_start_vcb | at most 10 mV | 3.31e-05 mV | slow | core extracted | met (stretch) |
| wake_start_shifters | at most 10 % | 1.01e-06 % | slow | core extracted | met (stretch) |
| wake_start_op | at most 0 | 0 | tt | core extracted | met (stretch) |
| model_op1db_slow | at least 6 dBm | 7.631 dBm | slow | model, fitted to the core extracted | met |
| model_op1db | at most 0.5 dB | 0.2331 dB | slow_cold | model, fitted to the core extracted | met (stretch) |
| model_wake | at most 10 ns | 0.3020 ns | slow | model, fitted to the core extracted | met (stretch) |
| model_wake_time | at most 100 ns | 74.54 ns | slow_cold | model, fitted to the core extracted | met (stretch) |
| sequencer_density | at most 0 | 15 | tt | routed sequencer | missed (stretch) |
| core_vce_conducting (core) | at most 1.5 V | 1.384 V | fast | core extracted | met |
<!-- end results -->

Two stretch rows print unmet: PAE at 6 dBm out (class A) and the density markers of the routed
sequencer block, whose fill is left to the chip. Everything not built yet, and every row or case
that fails, is listed with its reason in `signoff/pending`, which CI prints: today the crossing of
ss devices with bcs passives, where ngspice finds no operating point for two benches with the core
extracted, and one test case kept as a listed miss. The design review of the plan and of the first
circuit, with their cover, is in `doc/design_review.rst`, the failures met on the way in
`doc/design_notes.md`, and the records of the longer runs in `doc/records/`.

## Building and testing

`make` builds the lines, the sequencer (the Icarus build for co-simulation and the gate netlist on the
kit's cells) and the core's layout, then runs the amplifier at typical and prints its table. `make
test` runs the unit tests and `signoff run` on each configuration in `signoff/`: `sikpa.toml` for
the whole amplifier, the model and the sequencer, and `sikpa_core.toml` for the drawn core alone.

Longer runs are make targets whose records or outputs are committed, failures too:

| Target | What it does |
|---|---|
| `make crossings` (with -j4) | the benches at four crossings of the specification's ranges, into `doc/records/crossings.md` |
| `make driver-sweep` | the driver alone into its interstage at slow, into `doc/records/driver_sweep.md` |
| `make twotone-sweep` | the two-tone sweep, into `doc/records/twotone_sweep.md` |
| `make model-params` | the model bench at the four corners, writing `model/params/CORNER.svh` and the records of `build/model/` |
| `make touchstone` | the sparam bench at the four corners, into `build/touchstone/sikpa_CORNER.s2p` |
| `make plots` | the datasheet's plots in `doc/plots/`, from the two targets above |
| `make sequencer-png` | the stock ORFS flow on the sequencer into `build/flow/`, and `doc/sequencer_routed.png` |
| `make layout-png` | `doc/layout_core.png` |

`doc/results.py` writes the results tables of this file and of the datasheet from one run's
`values.csv`.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45,
Icarus Verilog, Yosys, OpenROAD with the ORFS flow under `$FLOW_HOME`, KLayout, Magic and Netgen,
and the IHP SG13G2 kit under `$PDK_ROOT`. Python needs numpy, scipy, scikit-rf, matplotlib and
Pillow (`requirements.txt`). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

One `.ci/run` on a clean clone with an empty HOME took 28 min 41 s on 8 cores, at the commit that
the results table names: the amplifier's rows 1291 s, its six planted faults 234 s, and the core's
DRC, LVS, extraction and corewake about 80 s.
