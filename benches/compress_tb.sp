* compress: the awake amplifier between a 60 GHz source and a 50 ohm load
.include cells/sikpa.sp

vvcc vcc_in 0 dc {vdd}
rvcc vcc_in vcc 0.1
vvddl vddl 0 dc {vddl}
iref 0 iref dc 100u
rref iref 0 10meg
cref iref 0 1p
xbuf_cb cb_en vddl vddl 0 sg13g2_buf_1
xbuf_bias bias_en vddl vddl 0 sg13g2_buf_1
xdut rfin rfout vcc vddl 0 iref cb_en bias_en sikpa

.param amp=0
vrf rfsrc 0 dc 0 ac 1 sin(0 {amp} 60g)
rsrc rfsrc rfin 50
rload rfout 0 50
