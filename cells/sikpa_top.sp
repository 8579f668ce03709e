* sikpa_top: the macro, amplifier with its synthesised sequencer on the kit's cells
.include sikpa.sp
.include ../build/seq/sequencer_gates.sp

* The wake, sleep and system benches run the sequencer's RTL in d_cosim in place of the gate
* netlist, so they can't use this level and build the same buffers in benches/sequenced.inc.
.subckt sikpa_top rfin rfout vcc vddl vss iref clk en rst_n ready
xseq clk rst_n en cb_seq bias_seq ready_seq vddl vss sequencer_gates

* output buffers on VDDL
* The smallest kit buffer is enough, since each enable drives one level-shifter input and READY
* leaves the macro. The d_cosim benches use the same cell, so the analog sees the same edges there.
xbuf_cb cb_en cb_seq vddl vss sg13g2_buf_1
xbuf_bias bias_en bias_seq vddl vss sg13g2_buf_1
xbuf_ready ready ready_seq vddl vss sg13g2_buf_1

xamp rfin rfout vcc vddl vss iref cb_en bias_en sikpa
.ends sikpa_top
