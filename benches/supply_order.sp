* supply_order: VCC up before VDDL, then VDDL up with RST_N low, macro with its synthesised sequencer
.include ../cells/sikpa_top.sp

* VCC ramps over 1 us, and VDDL rises 2 us after VCC is up
vvcc vcc_in 0 pwl(0 0 1u {vdd})
rvcc vcc_in vcc 0.1
vvddl vddl 0 pwl(0 0 3u 0 3.1u {vddl})
iref 0 iref dc 100u
rref iref 0 10meg
cref iref 0 1p

* logic inputs low; the clock starts once VDDL is up
vclk clk_src 0 pulse(0 {vddl} 3.2u 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 0
rrst rst_src rst_n 50
ven en_src 0 0
ren en_src en 50

xdut rfin rfout vcc vddl 0 iref clk en rst_n ready sikpa_top
rp1 rfin 0 50
rp2 rfout 0 50

* as in supplies.inc
.option noopiter itl2=200

.tran 1n 3.5u

* VDDL absent, VCC settled
.meas tran ivcc_absent avg i(vvcc) from=2u to=3u
.meas tran i_absent_ua param='-1e6*ivcc_absent'
.meas tran con_max max v(xdut.xamp.xcore.con) from=1.5u to=3u
.meas tran bon_max max v(xdut.xamp.xcore.bon) from=1.5u to=3u
.meas tran coff_min min v(xdut.xamp.xcore.coff) from=1.5u to=3u
.meas tran boff_min min v(xdut.xamp.xcore.boff) from=1.5u to=3u
.meas tran boff_drop_pct param='100*abs(vdd - boff_min)/vdd'
.meas tran enables_pct param='100*max(max(abs(con_max), abs(bon_max)), max(abs(vdd - coff_min), abs(vdd - boff_min)))/vdd'

* VDDL up, RST_N low, ten whole clock cycles
.meas tran ivcc_asleep avg i(vvcc) from=3.4u to=3.5u
.meas tran ivddl_asleep avg i(vvddl) from=3.4u to=3.5u
.meas tran i_asleep_ua param='-1e6*(ivcc_asleep + ivddl_asleep)'
