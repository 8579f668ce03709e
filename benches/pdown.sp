* pdown: power-down current of the macro with its synthesised sequencer, CLK running
.include ../cells/sikpa_top.sp

.include supplies.inc

* clock edges at 0, 10, 20 ns; RST_N low for three cycles; EN held low
vclk clk_src 0 pulse(0 {vddl} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 25n 0 25.1n {vddl})
rrst rst_src rst_n 50
ven en_src 0 0
ren en_src en 50

xdut rfin rfout vcc vddl 0 iref clk en rst_n ready sikpa_top
rp1 rfin 0 50
rp2 rfout 0 50

* ten whole clock cycles, well after reset
.tran 20p 150n
.meas tran ivcc avg i(vvcc) from=50n to=150n
.meas tran ivddl avg i(vvddl) from=50n to=150n
.meas tran i_pd_ua param='-1e6*(ivcc + ivddl)'
