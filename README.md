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

Sizes are those that `make layout` prints, and device counts those that LVS matches in
`signoff run signoff/sikpa_core.toml --only lvs -v` on this commit.

| Block | Size (um) | Devices |
|---|---|---|
| output_stage | 93.85 x 43.50 | 12 |
| pd_switches | 60.23 x 59.53 | 26 |
| bias_mirror | 151.25 x 190.69 | 96 |
| cascode_bias | 138.45 x 200.11 | 59 |

## Results

All figures below come from one run of `.ci/run` on a clean clone at the commit that added the
crossings record, which runs `signoff run signoff/sikpa.toml` as CI does. The four leaf blocks of
the core are simulated from their extracted layouts (capacitance only), and the driver, the lines,
the DC blocks and the decoupling from their schematics; signoff prints such rows as "met on the
schematic" because the driver stays a schematic. The worst corner is given; the corners are tt
(2.0 V, 27 C), slow (ss, 1.9 V, 85 C), slow_cold (ss, 1.9 V, -20 C) and fast (ff, 2.1 V, -20 C),
with the kit's worst or best passive and HBT corners beside them.

| Row | Limit | Worst | Corner | View | Status |
|---|---|---|---|---|---|
| S21 at 60 GHz | at least 10 dB | 18.99 dB | slow | core extracted | met |
| worst abs(S11), 57 to 64 GHz | at most -8 dB | -10.10 dB | fast | core extracted | met |
| mu, 1 to 110 GHz | above 1 | 1.082 | fast | core extracted | met |
| gain drop at 6 dBm out | at most 1 dB | 0.67 dB | slow | core extracted | met |
| PAE at 6 dBm out (stretch) | at least 10% | 4.64% | tt | core extracted | unmet |
| OIP3 (stretch) | at least 16 dBm | 20.64 dBm | tt | core extracted | met |
| DC power, 8 mismatch samples | at most 90 mW | 88.89 mW | tt, sample 2 | core extracted | met |
| power-down current | at most 5 uA | 1.70 uA | fast, 85 C | core extracted | met |
| driver current error after 100 ns | at most 5% | 0.41% | fast | core extracted | met |
| output stage current error after 100 ns | at most 5% | 0.16% | slow | core extracted | met |
| cascode base error after 100 ns | at most 20 mV | 0.032 mV | slow_cold | core extracted | met |
| Vce of a conducting HBT | at most 1.5 V | 1.384 V | fast | core extracted | met |
| base path of a standing-off HBT | at most 1 kohm | 0.366 kohm | slow | core extracted | met |
| gain woken by the sequencer (function_tt) | at least 10 dB | 22.47 dB | tt | core extracted | met |
| gain woken by the sequencer, every corner | at least 10 dB | 18.83 dB | slow | core extracted | met |
| Vce of a conducting HBT, core alone (sikpa_core.toml) | at most 1.5 V | 1.384 V | fast | extracted | met |
| crossings of the ranges (`make crossings`) | every row | | ss_bcs | core extracted | open: no operating point for standoff and system at ss_bcs |
| model S21 against the transistors | at most 1 dB | | | | unmet: no model yet |
| sequencer bench failures and unknown outputs | 0 | | | | unmet: bench not built |
| sequencer slack and routing | at least 0 ns, 0 | | | | unmet: flow not run |

Our own rows, in the same run: stage currents within 1.0% (driver) and 3.5% (output stage) of their
typical 12 and 24 mA over the corners, and within 9.99% and 5.9% over 8 mismatch samples (the driver's
worst sample sits just inside its 10% bound; over 100 samples on the schematic its 3 sigma is 9.1%);
Vce of a conducting HBT at most 1.184 V while waking with fast devices at 1.9 V and 85 C; upper
cascode Vce at most 1.375 V; Vce of a conducting HBT at most 1.376 V on entering power-down by EN,
by RST_N, and by RST_N with bias_en about 1 ns late; cascode base 7.1 mV from its settled value at
the bias_en edge; ringing after current kicks at the interstage and both middle nodes down to 0.5%
of its early amplitude within 4 ns. The compress bench also prints the output power at 1 dB
compression: 8.64 dBm at tt and 7.31 dBm at slow. In the wake run, cb_en rises 19.2 ns and bias_en
39.2 ns after EN, and the driver current is within 5% of its settled value 64 to 75 ns after EN
(output stage 53 to 69 ns, cascode bases within 20 mV 30 to 38 ns after EN).

At the four crossings of `make crossings` (ss at 2.1 V and -20 C, ff at 1.9 V and 85 C, ss devices
with bcs passives, ff devices with wcs passives) every bench that ran meets every row but the PAE
stretch row. At ss devices with bcs passives, ngspice finds no operating point for the standoff and
system benches with the core extracted, which stays open on `signoff/pending`.

Everything not built yet, and every row that fails, is listed with its reason in `signoff/pending`,
which CI prints. The design review of the plan and of the first circuit, with their cover, is in
`doc/design_review.rst`, the failures met on the way in `doc/design_notes.md`, and the records of
the longer runs in `doc/records/`.

## Building and testing

`make` builds the lines, the sequencer (the Icarus build for co-simulation and the gate netlist on the
kit's cells) and the core's layout, then runs the amplifier at typical and prints its table. `make
test` runs the unit tests and `signoff run` on each configuration in `signoff/`: `sikpa.toml` for
the whole amplifier and `sikpa_core.toml` for the drawn core alone. Three longer runs are make
targets whose records are committed, failures too: `make crossings` (run with -j4) runs the benches
at four crossings of the specification's ranges into `doc/records/crossings.md`, `make
driver-sweep` sweeps the driver alone into its interstage at slow, and `make twotone-sweep` reruns
the two-tone sweep.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45,
Icarus Verilog, Yosys, KLayout, Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. Python
needs numpy, scipy and scikit-rf (`requirements.txt`). The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

One `.ci/run` on a clean clone with an empty HOME took 21 min 17 s on 8 cores: the amplifier's rows
920 s, its three planted faults 207 s, and the core's DRC, LVS, extraction and corewake about 80 s.
