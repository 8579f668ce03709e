* sikpa held awake, with its supplies and reference
.include ../cells/sikpa.sp

.include supplies.inc

* enables tied high through the kit buffers
xbuf_cb cb_en vddl vddl 0 sg13g2_buf_1
xbuf_bias bias_en vddl vddl 0 sg13g2_buf_1

xdut rfin rfout vcc vddl 0 iref cb_en bias_en sikpa
