* sikpa: the whole amplifier, with its lines, DC blocks and supply decoupling
.include sikpa_core.sp
.include ../build/cells/lines.sp

* input match
* The shorted stub is a quarter wave long at 60 GHz, so it gives the pad a DC path to ground and
* hardly loads it in the band. The 20 ohm line, a little over a quarter wave, is the transformer
* that brings the driver's low base impedance up to 50 ohm, and it does so over the whole band.
* Keep xc_in small. Its plate sits on the driver's base node, which the bias line charges through
* the 7.2 kohm ballast at wake. A 60 um plate kept the driver current outside 5% at 100 ns after EN.
* The 20 ohm line adds about 0.3 pF to that node as well.
.subckt input_match rfin b vss
xtl_in_stub rfin vss vss tl_in_stub
xc_in rfin n_in vss cap_rfcmim w=23.6u l=23.6u wfeed=5u
xtl_in n_in b vss tl_in
.ends input_match

* interstage, from the driver collector to the output stage base
* The small DC block in series with the output stage's input lifts the driver's load line to about
* 50 ohm at 60 GHz, and the short 70 ohm stub tunes out what is left. A larger block loads the
* driver with under 20 ohm, and it then compresses first.
* This network is also the source that the output stage's base sees, and through the stage's own
* feedback it sets the conductance looking back into the output collector. Tuned as here, it
* raises that conductance, which the output match needs for |S22|.
* The small rsil feed at the stub's end takes the Q out of the stub below the band, where shorted
* stubs alone leave the ports nearly lossless and mu barely above 1.
.subckt interstage c b vcc vss
xtl_stub1 c se vss tl_stub1
xc_se se vss vss cap_rfcmim w=14.7u l=14.7u wfeed=5u
xr_se se vcc vss rsil w=30u l=9.2u
xc_is c n_is vss cap_rfcmim w=11.21u l=11.21u wfeed=5u
xtl_is n_is b vss tl_is
.ends interstage

* output match, from the output collector to the 50 ohm pad
* OP1dB follows the power the collector can give less the loss of this network, so the collector
* keeps its load line. A lighter load or a lossier match improves |S22| and costs OP1dB. The
* low-impedance stub centres the collector's tuning in the band, and the small DC block and the
* pad stub bring 50 ohm to that load.
.subckt output_match c rfout vcc vss
xtl_stub2 c se vss tl_stub2
xc_se se vss vss cap_rfcmim w=16.7u l=16.7u wfeed=5u
xr_se se vcc vss rsil w=30u l=3.6u
xc_out c n_out vss cap_rfcmim w=6.33u l=6.33u wfeed=5u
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
