* sikpa held awake, with its supplies and reference
.include ../cells/sikpa.sp

vvcc vcc_in 0 {vdd}
rvcc vcc_in vcc 0.1
vvddl vddl 0 {vddl}
iref 0 iref dc 100u
rref iref 0 10meg
cref iref 0 1p

* enables tied high through the kit buffers
xbuf_cb cb_en vddl vddl 0 sg13g2_buf_1
xbuf_bias bias_en vddl vddl 0 sg13g2_buf_1

xdut rfin rfout vcc vddl 0 iref cb_en bias_en sikpa
