Design review
=============

The plan of sikpa was reviewed before any design work, by reviewers who had no part in it and were
given only the requirements and the plan. A second reading of the plan later raised three more cases
(S1 to S3). Each line below gives the failing case, how bad it was, what the design does about it, and
the test or run that now covers it. The failing cases are the reviewers' own, worked by hand from the
model cards, and their figures are theirs. Figures of the fixes come from the first circuit's
schematic, from its full sign-off run (`signoff run signoff/sikpa.toml`) or, where a line says so,
from a scratch copy of the project that is not kept, unless a line names a record. The sections
below carry the later reviews, and the README's table gives today's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A single small mirror diode at 100 uA runs far below the stages' current density, and rppd
       ballast can only lower a base, so the output stage would get about 3 mA instead of 24 mA,
       and an offset trimmed at typical moves by tens of percent over corners.
     - every gain row missed
     - An hv PMOS copy of IREF feeds one npn13G2 reference a stage at that stage's density (1:10 for
       the driver, 1:30 for the output stage). Each reference is diode-connected, its base resistor
       is the stage ballast scaled by the same ratio, and the base currents are allowed for in the
       copy ratio (see S1). All of it is off in power-down.
     - bias bench, own rows bias_driver and bias_output at every corner and their mismatch rows
       over 8 samples; dcpower.
   * - R2
     - Waking up, the middle node of each cascode starts at 0 V, so the upper device charges it
       while it stands off nearly all of VCC.
     - vce_conducting missed at every corner
     - Each middle node is precharged from a one-Vbe node of the diode stack through tens of kohm
       of rppd from the moment cb_en rises.
     - wake (vce_conducting) at every corner, every HBT scanned; the planted fault no_precharge
       must fail vce_conducting (it reaches 1.71 V at fast in the fault's copy, wake bench).
   * - R3
     - bias_en rose with the cascode base still up to 0.2 V low, so the upper device started its
       current at up to 1.65 V.
     - device beyond its rating
     - The follower's pull-up gets a wake boost while cb_en is high and bias_en low, and the
       sequencer gives the base two clock cycles before bias_en.
     - wake prints the VCB error at the bias_en edge, held by the own row wake_vcb_at_bias_en.
   * - R4
     - VCB = Vbe + 0.6 V puts the upper device at 1.5 V or more at fast, and a plain 2 Vbe reference
       leaves the pull-up no headroom at slow_cold.
     - vce_conducting or wake missed
     - VCB = 1.55 V + 0.5 (VCC - 2.0 V) at 27 C from a divider on the diode stack.
     - sparam prints VCB and the upper Vce, held by own rows upper_vce at every corner and over 8
       samples.
   * - R5
     - RST_N drops both enables at once through two level shifters of unbounded skew; if the
       cascode-base path wins, VCB falls under full stage current.
     - device at risk entering power-down
     - An interlock in the VCC domain keeps the cascode base up until the bias lines are down, and
       the follower's gate goes to VCC in power-down so that it cannot sink.
     - sleep bench (own row sleep_vce): EN falling, RST_N, and RST_N with bias_en about 1 ns late.
   * - R6
     - A cold start can stall the HBT operating point, ngspice falls back to a transient one, and
       the wake is then measured from a head start.
     - wake rows read as met when not
     - The wake run holds RST_N low three cycles and the macro asleep 30 ns before EN, and records
       the start state.
     - own rows wake_start_current, wake_start_vcb, wake_start_shifters and wake_start_op at every
       corner. The checks trip on a waveform with a head start (unit test), but a simulated copy
       started with RST_N high and EN at once trips none of them, since this design's power-down
       operating point is clean; that test stays as a listed miss.
   * - R7
     - The sequencer's flops clocked while asleep draw about 17 uA, far over the 5 uA limit, and a
       power-down bench without the logic would not see it.
     - pd_current missed, unseen
     - The clock is gated while asleep. The pdown bench runs the synthesised sequencer on the kit's
       transistor-level cells with CLK running.
     - pdown at fast, 85 C; the planted fault clock_gate_bypass must fail pd_current.
   * - R8
     - At slow the output stage alone compresses 0.8 dB at 6 dBm and an 8 mA driver adds 0.5 dB.
     - compression missed at slow
     - The driver runs at 12 mA and the interstage presents it a resistive load near 50 ohm, so the
       output stage takes most of the compression budget.
     - compress at slow, and the driver-only drive sweep into its interstage (`make driver-sweep`,
       doc/records/driver_sweep.md, tree b0ffb08): 0.18 dB of driver compression at 6 dBm out, but
       a driver P1dB of 4.24 dBm into the interstage, under the plan's 6 dBm budget, since the
       retune for S22 (E4). That budget is listed in signoff/pending as driver_p1db.
   * - R9
     - A plain cmim bypass carries 20 to 25 pH and turns inductive above 15 GHz, which makes the
       common-base device a negative resistance; capacitance-only models hide it.
     - mu read as met when not
     - Each upper base has a small cap_rfcmim at the device behind a few ohm of rsil, and the cmim
       bypass sits behind a feed resistor. Every RF-path MIM is simulated as cap_rfcmim, and the
       emitter returns are explicit inductors outside the core.
     - sparam (mu and S21) and ring at every corner. In a scratch copy without the at-device plates
       (sparam bench, every corner) S21 fell to 9.9 dB at slow while mu stayed at 1.08, so the plates
       are held by the S21 row.
   * - R10
     - A carrier from the end of the wake to 200 ns costs as much as 37 compression runs.
     - CI over its time aim
     - The carrier starts at READY and the run ends 3 ns later. The model bench fits from two
       stepped-drive transients of 3 ns, run side by side, and the no-carrier wake run, and the
       model's planted fault judges one row at slow alone.
     - The whole sign-off run is timed in the README.
   * - R11
     - In class A the efficiency at 6 dBm comes to about 6%.
     - stretch row unmet
     - None yet: class-AB bias of the output stage is the lever, once the binding rows are met.
     - compress at typical prints pae_6dbm_pct.
   * - S1
     - An npn beta helper holds each mirror reference about two Vbe up, so a conducting HBT sits
       above 1.5 V, and at slow_cold the PMOS copy has no headroom left.
     - vce_conducting and bias missed
     - Shown by a one-block ngspice run of a reference with a helper (a scratch deck, not kept): its
       collector sat at 1.57 V at tt and 1.67 V at slow_cold, and the PMOS copy, out of headroom,
       gave 0.24 and 0.17 mA instead of 0.8 mA. Fixed: no beta helper. Each reference is
       diode-connected and the copy ratio allows for the base currents.
     - bias rows at every corner; wake and sleep scan the reference devices too.
   * - S2
     - The mu row cannot see a mode that grows between the stages, since S12 is small and mu falls
       to about 1/abs(S22).
     - oscillation unseen
     - A gap in the plan's benches rather than in this circuit, whose kicked ringing dies to under
       1% of its early size within 4 ns at every corner (full run). Fixed: an awake transient with
       current kicks at the interstage and both middle nodes, with steps under 1 ps, must show the
       ringing die away.
     - ring bench, own row ringing at every corner.
   * - S3
     - The wake bench took its settled value over 190 to 200 ns, only about 134 ns after EN, so
       slow settling read as met.
     - wake rows read as met when not
     - A gap in the plan's benches; this circuit settles within 1.6% by 100 ns after EN either way
       (full run).
       Fixed: the settled currents and VCB come from an awake operating point of the same circuit
       at the same corner.
     - wake at every corner.

Review of the first circuit
---------------------------

The first whole circuit, on its schematic, was reviewed again once it met every binding row at the
four corners. The reviewers reran the project's benches from a clean clone with `signoff sim` at the
CI corners and at crossings of the specification's ranges (extra corners in a scratch
configuration), and read the waveforms and S-parameters. Their figures below are from that
schematic. The figures of the fixes are from the extracted core (the four leaf blocks of
sikpa_core from their layouts, the driver and the lines from their schematics) as it stood after
these fixes, in the clean-clone full run at c4ce2c3, unless a line names another run. The matches
and the bias have changed since (E1 to E5), and the README's table gives today's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - D1
     - With ff devices at 1.9 V and 85 C (bcs passives), the driver's upper device conducted 1.06 uA
       at 1.70 V collector-emitter 21.7 ns after EN. The cascode base rose faster than the 15 kohm
       precharge lifted the middle node, and hot, the device conducts at 0.52 V base-emitter.
     - the 1.5 V rule broken at a corner the ranges allow
     - A small NMOS follower on the wake boost line lifts each middle node to about VCC - 1 V as the
       cascode base starts to rise, beside the 15 kohm resistor that holds it while the bases fall.
       The same crossing now gives 1.18 V.
     - own row vce_conducting_hot_low (wake at the fast corner, 1.9 V, 85 C) in CI; the crossings
       record; the planted fault no_precharge, which removes both precharges from the schematic and
       the layout, must fail vce_conducting.
   * - D2
     - The driver current came within 5% of its settled value only 85 to 96 ns after EN at the CI
       corners. bias_en comes 39 ns after EN and the driver's bias line (the reference copy line,
       then the 7.2 kohm ballast into the base and the input's DC block) was the slow path. The
       reviewers saw it 25% low at 100 ns with ff devices and wcs passives at 2.1 V, -20 C.
     - wake_stage1 missed at a crossing, thin margin
     - The reference copy line now comes up with cb_en, with half the gate area, so the references
       are settled before bias_en, and a 10 ns wake kick shorts the top of the driver's ballast and
       of its reference's base resistor in the same ratio. The driver current now settles 64 to
       75 ns after EN at the four corners on the extracted core (61 to 67 ns on the schematic),
       against 100 ns. The 70 ns design target is met on the schematic but not at slow and slow_cold
       on the extracted core. The 25% case did
       not reproduce with this project's crossing corner (ff devices with wcs passives and HBTs,
       2.1 V, -20 C), where the first circuit already settled within 0.17%.
     - wake at every corner prints i1_settle_ns, i2_settle_ns and vcb_settle_ns; the crossings
       record runs it at the four crossings.
   * - D3
     - At tt S21 peaked at 25.9 dB at 46.5 GHz, so the 57 to 64 GHz channel sat on the skirt
       (22.9, 21.3 and 18.6 dB at 57, 60 and 64 GHz) and abs(S22) reached -8.0 dB at 64 GHz. At slow
       the margins were thin: S21 16.2 dB, OP1dB 6.63 dBm, gain drop 0.84 dB.
     - thin slow-corner margin
     - The interstage now presents the driver a load line near 50 ohm (an 8.2 um DC block and a
       114 um stub of 30 ohm), and the matches were tuned again on the extracted core, which adds
       about 42 fF at the output collector, with a 23.6 um input DC block so that the driver's base
       node stays quick to charge at wake. On the extracted core S21 at 60 GHz is 18.99 dB at slow,
       worst abs(S11) -10.10 dB (fast), gain drop at 6 dBm 0.67 dB and OP1dB 7.31 dBm at slow, short of
       the 7.5 dBm target. abs(S22) in band is only -3.6 dB at fast, which is no row but is poor.
     - sparam at every corner; compress at slow; `make driver-sweep` (record in doc/records).
   * - D4
     - Over 30 mismatch samples at tt (seed 7) the driver current reached 10.2% from typical,
       beyond the own bound of 10%.
     - bias spread under-sampled
     - The spread is the kit's 10% area spread of every npn13G2 instance, whatever its Nx (HBT
       mismatch alone gives nearly all of it). The driver's lower device is now ten Nx=1 devices and
       each reference three. Over 100 samples at tt on the schematic 3 sigma is 9.1% (driver) and
       8.6% (output stage); the same 30 samples with seed 7 give 9.3% at most.
     - bias rows (now binding own rows) at every corner and over 8 samples in CI.
   * - D5
     - The README gave 2 min 35 s for a whole sign-off run, where a clean clone took 13 min 25 s,
       compress at slow alone about 600 s of serial transients.
     - CI time at risk
     - The drive search now simulates its first four drives side by side, one thread each, and
       each later round one or two drives for each open goal (compress at slow took 5 min 46 s
       before and 3 min 56 s after, `signoff sim` on one corner). A whole `.ci/run` on a clean
       clone now takes 21 min 17 s, with the core extracted and its DRC and LVS.
     - .ci/run on a clean clone, timed in the README.
   * - D6
     - The cascode-base bias is one npn13G2 diode under a resistor string, where the specification
       names a diode stack.
     - conformance
     - Kept as one diode, for headroom. At slow_cold the diode's Vbe is 0.867 V at 0.3 mA, so two
       diodes give 1.73 V, above the whole VCB window (1.38 to 1.60 V at 1.9 V) and 0.23 V above its
       1.50 V target, and the PMOS source that feeds the stack would keep only 0.17 V from 1.9 V,
       under the 0.3 V it needs. One Vbe and the rhigh, rppd and rsil string set VCB to
       1.55 V + 0.5 (VCC - 2.0 V) with a temperature trim; VCB is 1.531 V at slow_cold and 1.591 V at
       fast (bias runs on the schematic), and the upper device stays at 1.38 V or less.
     - own row upper_vce at every corner and over 8 samples.

Review of the signed-off macro
------------------------------

The macro was reviewed again once it signed off whole. The reviewers reran the project's benches
from a clean clone with `signoff sim` at the CI corners, at five further corners inside the
specification's ranges and with 30 mismatch samples of two further seeds, and read the
S-parameters again with the textbook formulas. Every binding row was met at all of them. Their
failing cases below are the margins and loose ends that they found, with their figures. The figures
of the fixes E1 to E8 are from the core extracted with the driver a schematic, in the clean-clone
full run at d353587, unless a line names another run; E9 drew the core whole and the driver and
retuned the matches, and the README's table gives today's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - E1
     - DC power 88.88 mW at tt (sample 2) against the 90 mW limit, and 90.4 to 91.4 mW at 2.1 V.
       About 6.6 mA of 43 mA biased the stages, because each stage's three references ran at that
       stage's current density from 36 and 22 copies of IREF.
     - locked row at 1.1 mW of margin
     - The references run below their stage's density, two devices at 0.4 mA for the driver and
       three at 0.4 mA for the output stage, and an rsil emitter resistor makes up the Vbe step
       between the densities. The mirror draws 2.3 mA with its copy and pgate lines, and the
       cascode-base bias 0.85 mA after its replica went to a follower's size. DC power at tt is
       78.42 to 81.10 mW over the 8 samples. At 2.1 V it is 79.7 to 85.9 mW over the four corners
       and the four crossings at -20 C and 85 C (dcpower bench with `--at vdd=2.1 --at
       temp=-20,85` on the crossings configuration of `make crossings`, tree b0ffb08). The DC power
       aim of 80 mW at tt is missed by 1.1 mW in one sample (bias_overhead, review case G5). The
       stage currents hold within 4.0% of
       typical at the corners and 4.6% at the crossings, against 3.5% and 2.9% before, because a
       low-density reference loses more of its current to its stage's base current at low beta.
     - dc_power over 8 samples and the bias rows at every corner in CI; the crossings record.
   * - E2
     - bias_driver_mismatch 9.99% at sample 2 against its binding 10%; over 30 samples of another
       seed sigma was 3.3% (driver) and 2.7% (output stage).
     - own binding row at 3 sigma
     - A low-density reference spreads less in Vbe for the same area spread, and the output
       stage's lower devices are now six of Nx = 5, because the kit spreads every npn13G2 by 10%
       whatever its Nx. The ballasts are 10 k (driver) and 5.2 k (output stage). Over 100 samples
       of each of two seeds 3 sigma is 5.4 and 6.3% (driver) and 5.2 and 5.4% (output stage),
       against the 7% target, and the worst single sample 6.9% (doc/records/bias_mismatch.md, tree
       1b00d0a, whose circuits are those of the run below).
     - `make mismatch` (doc/records/bias_mismatch.md); the 8-sample rows in CI.
   * - E3
     - PAE 4.64% at tt against the 10% stretch row, with no attempt recorded.
     - stretch row unmet without attempts
     - Three attempts, recorded in the design notes and by `make efficiency`
       (doc/records/efficiency.md, tree 97f6d3d): the lean bias of E1 (kept, 5.06% at tt), the
       driver at 8 mA (5.65%, gain drop 0.89 dB at slow), and the output stage in class AB at
       12 mA quiescent behind a 0.6 k ballast (6.69%, gain drop 1.55 dB and OP1dB 3.96 dBm at slow).
       Only the first holds every binding row with margin. The class-AB attempt kept the matches of
       the class-A stage, so it does not show that 10% is out of reach. The row stays unmet at
       5.06% and is listed (pae_stretch).
     - compress at tt prints pae_6dbm_pct; doc/records/efficiency.md; signoff/pending.
   * - E4
     - Worst abs(S22) from 57 to 64 GHz was -3.6 dB at fast, -4.8 dB at tt and -6.4 dB at slow.
       The output collector's own conductance was 2 to 7 mS against the 22 mS that it must see for
       power, and the output stub tuned it out near 64 GHz.
     - a driver that reflects what its load returns
     - The output stub (26 ohm, 130.2 um) and a 7 um DC block centre the collector's tuning, and the
       interstage (70 ohm stub of 57 um, 10.1 um block) raises the collector's conductance through
       the output stage's feedback while the collector keeps its load line. Worst abs(S22) is
       -9.08 dB (fast), with OP1dB 7.18 dBm and a gain drop of 0.69 dB at slow. At the ff_wcs
       crossing it was -7.71 dB, a miss since fixed by the retune of review case G1.
     - own binding row s22 on the sparam bench at every corner; compress at slow; the crossings
       record.
   * - E5
     - S21 tilt from 57 to 64 GHz was 2.71 dB at slow and 2.46 dB at slow_cold (tt 1.64, fast 1.30).
     - D3's 2 dB target missed at the slow corners
     - The input match is a quarter-wave pad stub and a 20 ohm line a little over a quarter wave,
       which matches best near 64 GHz. The tilt is now 2.01 dB at slow and 1.98 dB at slow_cold
       (1.69 dB tt, 1.88 dB fast), so the 2 dB target was missed by a little at slow, since fixed
       by the retune of review case G2.
     - own stretch row s21_tilt on the sparam bench at every corner.
   * - E6
     - With the core extracted, seed 23 sample 3 at tt found no awake operating point in bias and
       dcpower: a singular matrix at xcascode.stack_mid, after which gmin stepping, source stepping
       and the transient fallback all failed, though a 2 us ramp of the supplies settled at 11.85
       and 23.40 mA. At ss devices with bcs passives (1.9 V, 85 C) standoff and system found no
       asleep operating point.
     - a healthy circuit whose solve is fragile
     - Every operating point of the benches now starts with gmin stepping (`.option noopiter` in
       benches/supplies.inc), because a failed plain Newton solve left the fallbacks a start that
       they could not leave, and each gmin step gets 200 iterations (`itl2=200`), because where
       the power-down interlock lets go at ss_bcs the HBTs' self-heating nodes need more than 50.
       Sample 3 now gives 11.848 and 23.404 mA, and at ss_bcs standoff gives a base path of
       0.366 kohm and system 17.6 dB (crossings record, tree b0ffb08).
     - every bench in CI through benches/supplies.inc; the ss_bcs crossing in `make crossings`;
       `make mismatch`, where all 200 samples of two seeds solve.
   * - E7
     - On a fresh machine `make` failed, because the system Python had no scipy or scikit-rf and the
       README gave no set-up step; the results table no longer stood near the README's top.
     - a newcomer's first command fails
     - `make` builds its own environment in build/venv from requirements.txt, again whenever that
       file changes, and puts it on the PATH of every step, including the python3 that signoff's
       benches start; .ci/run leaves it to make. The README opens with the IP, its block diagram
       and its results table.
     - .ci/run on a clean clone with an empty HOME; `make build` from a clone with a bare PATH and
       an empty HOME.
   * - E8
     - CI took 26 min 8 s. The system bench took 640 to 720 s a corner, because a 10 ps maximum step
       ran through the whole 150 ns wake before its carrier, and compress took 770 to 840 s at tt and
       slow.
     - no room for the front end within 30 minutes
     - The system bench gives no maximum step, so the clock and the bridges pace the wake and the
       carrier's truncation error the 3 ns after READY, and its post script fails a run with any
       step after READY longer than an eighth of a carrier period (221 s at tt in place of 613 s,
       gain unchanged). The drive search's second round runs one drive a goal from a cubic through
       the first round. The 0.2 ps step of compress stays, because 0.3 ps moves its output by
       0.05 dB. A whole `.ci/run` on a clean clone took 19 min 38 s
       at d353587 (the amplifier's rows 801 s, its six faults 193 s).
     - .ci/run on a clean clone, timed in the README.
   * - E9
     - The top cell of sikpa_core placed its four blocks 10 um apart and drew nothing between them,
       so the output stage base b with its ballast, bias1, pgate, vcb1, vcb2, mid1, mid2 and the
       four enables were capacitance estimates (30 fF on b), and the driver was not drawn.
     - the drawn core is not the core that is signed off
     - sikpa_core is one wired cell. Each block's ports leave on Metal2 into channels of Metal3
       columns that meet Metal4 buses, and each stage's ballast, base pull-down and sense, cascode
       base bypass and middle-node precharge are drawn at the stage, so the long straps carry the
       references and the control lines rather than the stage nodes. The driver is a cell of its
       own with its emitters strapped wide and its stopper and bypass at the upper device. Both are
       the drawn leaves of every configuration that uses them, and every bench simulates them
       extracted. The lighter wiring on the stage nodes (b 50 fF against 102 fF before, bias1 18 fF
       against 59 fF) moved S11 to -5.7 dB and S22 to -6.9 dB at fast, and the matches were
       retuned (see "The drawn wiring detuned the matches" in the design notes).
     - DRC and LVS of sikpa_core in signoff/sikpa_core.toml and of the driver in
       signoff/driver.toml; every row of signoff/sikpa.toml on their extracted netlists; the
       driver's P1dB row in signoff/driver.toml; the ballast_swap fault, patched into the drawing
       script.

Review of the efficiency landing
--------------------------------

The landing of the lean bias and the retuned matches was reviewed again from a clean clone, with
`signoff sim` at ten further corners inside the specification's ranges, 100 mismatch samples of
each of two further seeds and the S-parameters read with the textbook formulas. Every locked row
was met at all of them. The cases below are the margins and loose ends that were found, with the
reviewers' figures. Those still open stand on the pending list under the key named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - G1
     - The own binding row s22 read -7.72 dB with ff devices and wcs passives at 2.1 V and 85 C, and
       -7.71 dB at the ff_wcs crossing, against -9.08 dB at worst at the CI corners; 30 mismatch
       samples at tt spread abs(S22) from -10.73 to -8.46 dB.
     - own binding row missed inside the ranges
     - Fixed. The output collector looks like about 150 ohm against its 45 ohm load line, so S22
       rests on the output match's loss and on the conductance that the interstage gives the
       collector through the output stage's feedback. The matches were retuned on the extracted
       circuit with the output match's best return loss moved from 63 GHz to the middle of the
       band and more loss in it (1.7 dB at slow, from 1.2 dB, linear model). abs(S22) is now
       -8.61 dB at worst at the CI corners (clean-clone run at 6b50c73) and -8.01 dB at worst at
       the crossings, ff_wcs at 85 C among them (crossings record, tree 3648dec). No
       network was found whose S22 depends less on the collector's conductance without costing
       more OP1dB: a fixed shunt resistor at the collector reached -7.3 dB at ff_wcs (design notes,
       "The matches held S22 at the crossings only with loss"). The extra loss costs compression
       margin (compression_margin). Over 30 mismatch samples at tt every sample holds -8.5 dB
       (-8.71 dB at worst), but the spread is 0.65 dB sigma, so the worst corner plus two sigma
       would pass -8 dB (s22_spread).
     - s22 at every CI corner, with a goal of -8.5 dB; the crossings record, ff_wcs_hot among
       its corners; the S22 mismatch record (30 samples at tt).
   * - G2
     - S21 peaks at 55 to 57 GHz, below the channel, and the tilt from 57 to 64 GHz reads 2.01 dB
       at slow, so the stretch row s21_tilt prints unmet.
     - response centred below the channel
     - Fixed. The interstage had tuned the driver's collector out below the band, so the driver's
       gain fell by 4.9 dB across it at fast. It now tunes it near 60 GHz, with a lossier stub
       termination, and the input match is centred at 60.5 to 61.5 GHz. S21 peaks at 60.5 GHz at
       tt, and the tilt is at most 1.49 dB at the CI corners (slow), in the clean-clone run at
       6b50c73.
     - s21_tilt at every corner, with a goal of 1.5 dB; at the crossings the row prints its 2 dB
       bound.
   * - G3
     - mu is least at 110 GHz (1.071 at fast), where before it was least at 1 GHz.
     - stability margin of 0.07
     - Fixed. mu is least at 1 GHz, 1.067 at every corner (clean-clone run at 6b50c73), and 1.092 at
       110 GHz at fast (linear model). At 110 GHz
       it is set by the output: capacitance at the RFOUT pad lowers it most, then at the output
       collector (design notes, "Stability at 110 GHz: the output side").
     - mu at every corner.
   * - G4
     - The documents of the landing stopped half-way: template markers in E1 to E8, a results
       table from an older run, no efficiency attempt in the design notes, records from dirty
       trees, a stale title line and a stale figure in a configuration comment.
     - documents that contradict the design
     - Fixed. Each record target of the Makefile now starts only from a committed tree and writes
       its record in build/ before copying it, because the record being replaced had counted as a
       change and marked every rerun dirty. The records, the model parameters and the plots were
       made again from committed trees, and the README, the datasheet and this table from one
       clean-clone run.
     - each record's tree line; the run line of the README's table.
   * - G5
     - The bias draws 3.15 mA against the 2.5 mA aim of E1, and DC power reached 81.10 mW at tt
       over the 8 samples against its 80 mW aim.
     - design aim missed by a little
     - Open: the references now take 2.8 mA of copies so that the stage currents hold at the
       resistor corners, and DC power is 82.00 mW at tt over the 8 samples (spec run on a2d735b, core and driver
       extracted; bias_overhead).
     - dc_power over 8 samples.
   * - G6
     - The class-AB attempt ran with the matches of the class-A stage, so its gain drop and OP1dB
       at slow belong to a mis-loaded stage, and the row's claim to be out of reach was not shown.
     - out-of-reach claim not shown
     - Partly fixed: the class-AB attempt of benches/attempts/ now has its matches retuned with the
       output collector's load aimed at 65 ohm; its `make efficiency` record is still to be run on
       this design (pae_stretch, records_stale).
     - `make efficiency`.
   * - G7
     - With VCC ramped up and VDDL at 0 V, the level shifters' latches rest half-way, VCC draws 20
       to 104 uA across the corners and boff falls to about 0.1 V, which releases the stage-base
       pull-downs.
     - no defined state at power-up
     - Fixed for VCC ramps of 1 us or longer; a faster ramp with VDDL absent still sets the bias_en
       latch (datasheet, Operation). A 320 k rhigh from cb_hv and from bias_hv to ground holds each
       latch asleep and draws current only while awake. On the 1 us ramp VCC draws at most 7.1 nA
       (fast and 85 C) and the enables rest on their asleep rails at every corner, in the run of the
       README's table (core and driver extracted).
     - supply_order_current, supply_order_enables and supply_order_asleep at every corner, and the
       two current rows also at fast and 85 C.

Review of the drawn and retuned macro
-------------------------------------

Held on the drawn core, the drawn driver and the retuned matches. The cases are recorded as H1 to
H6; those still open stand on the pending list under the key named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - H1
     - The gain drop at 6 dBm out was 0.81 dB at slow and 0.98 dB at the ss_bcs crossing, OP1dB
       6.64 dBm at slow, with both stages fed through about five times their r_pi.
     - locked row with 0.02 dB of margin at a crossing
     - Partly fixed. Both stages are fed through low resistances (0.3 k for the output stage, 4 k
       for the driver), the output stage has six lower devices each on its own emitter ballast, and
       the references stand near their stages' densities so that the stage currents hold at the
       resistor corners. The gain drop is 0.85 dB at slow and 1.003 dB at ss_bcs (spec run and
       compress at ss_bcs on a2d735b, core and driver extracted; compression_margin,
       crossing_compression_margin).
     - compression at slow; compress at ss_bcs; device_spread and stage_current_smooth.
   * - H2
     - abs(S22) spread with a sigma of 0.65 to 0.72 dB over 30 mismatch samples at tt.
     - own row at risk at slow over mismatch
     - Partly fixed. Six upper devices of Nx = 5 in place of three of Nx = 10, and the matches
       retuned with the spread as a target: sigma 0.29 to 0.47 dB over the 8 samples of each corner
       (sparam on a2d735b, core and driver extracted); `make s22-mismatch` not yet run again
       (s22_spread).
     - s22 at every corner; `make s22-mismatch`.
   * - H3
     - A 20 ns VCC ramp with EN already high let both stages' upper devices conduct at 1.87 to
       1.98 V.
     - 1.5 V rule broken at power-up
     - Fixed. cells/wake_interlock.sp compares each cascode base with the stack's target node,
       latches the release until cb_en falls and holds the bases down while VCC is too low; 1.38 V
       at worst at fast and the macro settled awake at every corner (spec run on a2d735b, core
       and driver extracted).
     - vcc_ramp_vce and vcc_ramp_awake at every corner.
   * - H4
     - signoff wrote the driver's ten lower devices as one whenever their count equalled an Nx of
       the schematic.
     - own binding row at risk from a tool artefact
     - Fixed in the drawing: the driver's upper device is two of Nx = 5, so no Nx of the schematic
       equals ten and the extraction keeps its ten devices.
     - bias_driver_mismatch on the extracted netlist.
   * - H5
     - The efficiency record predated the drawn core and the retuned matches.
     - record one design old
     - Open: the attempts (class_ab, output_18ma, driver_9ma) are patches on this design with their
       matches retuned; `make efficiency` not yet run again (pae_stretch, records_stale).
     - `make efficiency`.
   * - H6
     - The locked compression row bounded the gain at 6 dBm only from one side.
     - locked row looser than the specification
     - Fixed. The lock bounds the row both ways, and the own crossing row follows it.
     - compression at slow; crossing_compression.

Review of the output-stage plan
-------------------------------

Held on the plan of the output stage's feed, load line and class AB, by hand from the kit's HBT
model card. The cases are recorded as J1 to J5.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - J1
     - A feed of r_pi at beta 1000 counted neither the emitter resistance nor beta at slow.
     - compression row missed at slow
     - The feeds were set by the stage sweep at slow (benches/stage_sweep.py): 0.3 k for the output
       stage; at 60 GHz the stage's transconductance saturates with current, so the stage stays in
       class A at 24 mA (design notes, "Class AB gives up gain at 60 GHz").
     - compression at slow; `make stage-sweep`.
   * - J2
     - A low feed degenerates the mirror less, so the stage current follows the devices' Vbe draws.
     - own bias rows at risk over mismatch
     - Open against the 7 % aim: two references a stage near their stages' densities, sigma 4.0 %
       (output stage) over 30 samples on the schematic (mismatch_aim); the 8-sample rows hold.
     - bias_output_mismatch and bias_driver_mismatch; `make mismatch`.
   * - J3
     - A follower on a reference collector starved the PMOS copies at slow_cold.
     - bias rows at slow_cold
     - Not built: each reference stays diode-connected through its base resistor.
     - bias at slow_cold.
   * - J4
     - A fixed threshold cannot release the stage bases at both 1.9 and 2.1 V.
     - no wake at one supply end
     - Fixed as planned: each cascode base compared with the stack's target node, the release
       latched, the bases held down at low VCC.
     - wake rows; vcc_ramp_vce and vcc_ramp_awake.
   * - J5
     - The plan's power budget did not add up.
     - stretch row's budget wrong
     - The plan's table was corrected; the design stays in class A, DC power 82.0 mW at tt over 8
       samples (spec run on a2d735b, core and driver extracted; bias_overhead, pae_stretch).
     - dc_power; `make efficiency`.
