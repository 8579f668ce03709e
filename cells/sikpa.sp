* sikpa: the whole amplifier, with its lines, DC blocks and supply decoupling
.include sikpa_core.sp
.include ../build/cells/lines.sp

* input match
* The shorted 70 ohm stub, 289 um, is a little under a quarter wave at 60 GHz (about 310 um), so it
* gives the pad a DC path to ground and only a light inductive load in the band. The 22.5 ohm line,
* about 0.35 of a wave, transforms the driver's low base impedance up to 50 ohm. Its impedance and
* length, with the stub, put the input's best match at 60.5 to 61.5 GHz across the corners, and
* |S11| stays under -11 dB from 57 to 64 GHz.
* Keep xc_in small. Its plate sits on the driver's base node, which the bias line charges through
* the 7.2 kohm ballast at wake. A 60 um plate kept the driver current outside 5% at 100 ns after EN.
* The line adds about 0.3 pF to that node as well.
.subckt input_match rfin b vss
xtl_in_stub rfin vss vss tl_in_stub
xc_in rfin n_in vss cap_rfcmim w=7.32u l=7.32u wfeed=5u
xtl_in n_in b vss tl_in
.ends input_match

* interstage, from the driver collector to the output stage base
* The small DC block in series with the output stage's input lifts the driver's load line, and the
* short 74 ohm stub tunes the driver's collector out near 60 GHz: the driver sees about 35 - 8j ohm
* at slow (it saw 18 - 16j ohm when the stub tuned it below the band, and then compressed first).
* The higher load gives the driver more gain, so it needs less drive at its base.
* The stub ends in a 13 um plate and a 25 um rsil feed (about 6 ohm) to VCC; at 60 GHz the feed is
* part of the stub's termination, and its loss takes the Q out of the interstage below and in the
* band, which flattens S21 from 57 to 64 GHz and keeps mu above 1 at low frequencies.
* This network is also the source that the output stage's base sees, and through the stage's own
* feedback it sets the conductance looking back into the output collector. The tuned interstage
* lowers that conductance, so the output match below carries more of S22.
.subckt interstage c b vcc vss
xtl_stub1 c se vss tl_stub1
xc_se se vss vss cap_rfcmim w=11.3u l=11.3u wfeed=5u
xr_se se vcc vss rsil w=30u l=25.3u
xc_is c n_is vss cap_rfcmim w=7.87u l=7.87u wfeed=5u
xtl_is n_is b vss tl_is
.ends interstage

* output match, from the output collector to the 50 ohm pad
* OP1dB follows the power the collector can give less the loss of this network, so the collector
* keeps its load line (about 45 ohm). A lighter load or a lossier match improves |S22| and costs
* OP1dB. The low-impedance stub (26.4 ohm, 116.5 um) centres the collector's tuning in the band; the
* small DC block, the short series line and the pad stub (182.8 um, shorter than a quarter wave, so
* inductive) bring 50 ohm to that load. This tuning puts |S22|'s best match at 58.5 to 61 GHz
* across the corners, so both edges of the band stay inside -8.5 dB at the four corners.
.subckt output_match c rfout vcc vss
xtl_stub2 c se vss tl_stub2
xc_se se vss vss cap_rfcmim w=14.7u l=14.7u wfeed=5u
xr_se se vcc vss rsil w=30u l=6.89u
xc_out c n_out vss cap_rfcmim w=7.29u l=7.29u wfeed=5u
xtl_out n_out rfout vss tl_out
xtl_out_stub rfout vss vss tl_out_stub
.ends output_match

* supply decoupling
* Four small plates stay a low impedance at 60 GHz; the damped bulk plate covers the low end.
.subckt supply_decap vcc vss
xc_dec1 vcc vss vss cap_rfcmim w=20u l=20u wfeed=5u
xc_dec2 vcc vss vss cap_rfcmim w=20u l=20u wfeed=5u
xc_dec3 vcc vss vss cap_rfcmim w=20u l=20u wfeed=5u
xc_dec4 vcc vss vss cap_rfcmim w=20u l=20u wfeed=5u
xc_bulk vcc n_bulk cap_cmim w=60u l=60u
xr_bulk n_bulk vss vss rsil w=6u l=0.5u
.ends supply_decap

.subckt sikpa rfin rfout vcc vddl vss iref cb_en bias_en
xin rfin b1 vss input_match

* driver, with its emitter return
xdriver b1 c1 vcb1 mid1 e1 vss driver
le1 e1 vss 15p

xinter c1 b3 vcc vss interstage

* drawn core, with the output stage's emitter return
xcore b3 c4 e3 b1 vcb1 mid1 vcc vddl vss iref cb_en bias_en sikpa_core
le3 e3 vss 8p

xout c4 rfout vcc vss output_match
xdecap vcc vss supply_decap
.ends sikpa
