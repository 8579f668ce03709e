* sikpa under its sequencer in d_cosim, with supplies, reference and a 100 MHz clock
.include ../cells/sikpa.sp

.include supplies.inc

* clock edges at 0, 10, 20 ns
vclk clk_src 0 pulse(0 {vddl} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
rrst rst_src rst_n 50
ren en_src en 50

* The bridges' own delays default to 1 ns, so each is set here.
aadc [clk rst_n en] [d_clk d_rst_n d_en] seq_adc
.model seq_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
aseq [d_clk d_rst_n d_en] [d_cb_en d_bias_en d_ready] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sequencer.vvp"] delay=10p
adac [d_cb_en d_bias_en d_ready] [cb_seq bias_seq ready_seq] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p
xbuf_cb cb_en cb_seq vddl 0 sg13g2_buf_1
xbuf_bias bias_en bias_seq vddl 0 sg13g2_buf_1
xbuf_ready ready ready_seq vddl 0 sg13g2_buf_1

xdut rfin rfout vcc vddl 0 iref cb_en bias_en sikpa
