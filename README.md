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
`layout/core.py` from the kit's PCells, and the sequencer is `rtl/sequencer.sv`.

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

| Block | Size (um) | Devices |
|---|---|---|
| output_stage | 93.85 x 43.50 | 12 |
| pd_switches | 60.23 x 59.53 | 26 |
| bias_mirror | 151.25 x 190.69 | 96 |
| cascode_bias | 138.45 x 200.11 | 59 |

## Results

All figures below come from one `signoff run signoff/sikpa.toml`, the configuration that CI runs,
with every block simulated from its schematic (no block is drawn yet). The worst corner is given;
the corners are tt (2.0 V, 27 C), slow (ss, 1.9 V, 85 C), slow_cold (ss, 1.9 V, -20 C) and fast
(ff, 2.1 V, -20 C), with the kit's worst or best passive and HBT corners beside them.

| Row | Limit | Worst | Corner | View | Status |
|---|---|---|---|---|---|
| S21 at 60 GHz | at least 10 dB | 16.20 dB | slow | schematic | met |
| worst abs(S11), 57 to 64 GHz | at most -8 dB | -12.19 dB | slow_cold | schematic | met |
| mu, 1 to 110 GHz | above 1 | 1.082 | fast | schematic | met |
| gain drop at 6 dBm out | at most 1 dB | 0.84 dB | slow | schematic | met |
| PAE at 6 dBm out (stretch) | at least 10% | 4.72% | tt | schematic | unmet |
| OIP3 (stretch) | at least 16 dBm | 21.06 dBm | tt | schematic | met |
| DC power, 8 mismatch samples | at most 90 mW | 84.14 mW | tt | schematic | met |
| power-down current | at most 5 uA | 1.71 uA | fast, 85 C | schematic | met |
| driver current error after 100 ns | at most 5% | 1.60% | fast | schematic | met |
| output stage current error after 100 ns | at most 5% | 0.62% | slow | schematic | met |
| cascode base error after 100 ns | at most 20 mV | 0.024 mV | slow | schematic | met |
| Vce of a conducting HBT | at most 1.5 V | 1.380 V | fast | schematic | met |
| base path of a standing-off HBT | at most 1 kohm | 0.366 kohm | slow | schematic | met |
| gain woken by the sequencer (function_tt) | at least 10 dB | 21.15 dB | tt | schematic | met |
| gain woken by the sequencer, every corner | at least 10 dB | 15.93 dB | slow | schematic | met |
| model S21 against the transistors | at most 1 dB | | | | unmet: no model yet |
| sequencer bench failures and unknown outputs | 0 | | | | unmet: bench not built |
| sequencer slack and routing | at least 0 ns, 0 | | | | unmet: flow not run |

Our own rows, held by goals in the same run: stage currents within 2.1% (driver) and 2.4% (output
stage) of their typical 12 and 24 mA over the corners, and within 6.1% and 4.8% over 8 mismatch
samples; upper cascode Vce at most 1.377 V; Vce of a conducting HBT at most 1.377 V on entering
power-down by EN, by RST_N, and by RST_N with bias_en about 1 ns late; cascode base 6.6 mV from its
settled value at the bias_en edge; ringing after current kicks at the interstage and both middle
nodes down to 0.5% of its early amplitude within 4 ns. The compress bench also prints the output
power at 1 dB compression: 9.21 dBm at tt and 6.63 dBm at slow. In the wake run, cb_en rises
19.2 ns and bias_en 39.2 ns after EN at every corner.

Everything not built yet, and every row that fails, is listed with its reason in `signoff/pending`,
which CI prints. The design review of the plan and its cover are in `doc/design_review.rst`, the
failures met on the way in `doc/design_notes.md`, and the two-tone sweep in
`doc/records/twotone_sweep.md`.

## Building and testing

`make` builds the lines and the sequencer (the Icarus build for co-simulation and the gate netlist on
the kit's cells), then runs the amplifier at typical and prints its table. `make test` runs the unit
tests and `signoff run` on each configuration in `signoff/`. `make twotone-sweep` reruns the longer
two-tone sweep and rewrites its record.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45,
Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Python needs numpy, scipy and
scikit-rf (`requirements.txt`). The last line of `signoff run` is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

One whole `signoff run signoff/sikpa.toml` took 2 min 35 s on 8 cores, planted faults included.
