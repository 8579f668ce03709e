* twotone: the output stage with its interstage and output lines, two tones 1 GHz apart
.include ../cells/sikpa.sp

.include supplies.inc
xbuf_cb cb_en vddl vddl 0 sg13g2_buf_1
xbuf_bias bias_en vddl vddl 0 sg13g2_buf_1

* The driver's collector load is about 50 ohm, so a 50 ohm source stands in for the driver.
* The driver's base bias line is loaded by a copy of its base.
.param tone_amp=0.25
vtone1 t1 0 dc 0 sin(0 {tone_amp} 59.5g)
vtone2 tone t1 dc 0 sin(0 {tone_amp} 60.5g)
rsrc tone c1 50
xinter c1 b3 vcc 0 interstage
xcore b3 c4 e3 b1 vcb1 mid1 vcc vddl 0 iref cb_en bias_en sikpa_core
le3 e3 0 8p
xout c4 rfout vcc 0 output_match
xdecap vcc 0 supply_decap
rload rfout 0 50
xdriver b1 c1d vcb1 mid1 e1 0 driver
le1 e1 0 15p
vc1d c1d 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(rfout)
tran 0.2p 3n 0.9n 0.2p
wrdata twotone.dat v(rfout)
.endc
