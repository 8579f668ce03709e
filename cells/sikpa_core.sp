* sikpa_core: the drawn core (output stage, bias mirror, cascode-base bias, power-down switches, wake interlock)
.include output_stage.sp
.include bias_mirror.sp
.include cascode_bias.sp
.include pd_switches.sp
.include wake_interlock.sp

.subckt sikpa_core b c e bias1 vcb1 mid1 vcc vddl vss iref cb_en bias_en
xos b c vcb2 mid2 e vss output_stage
xmirror iref pgate bias1 b con ahead_n ref_off base_off vcc vss bias_mirror
xcascode pgate vcb1 vcb2 mid1 mid2 shunt_gate1 shunt_gate2 nbias con coff bon boff vcc vss cascode_bias
xswitch cb_en bias_en bias1 b released con coff bon boff base_off ahead_n ref_off vddl vcc vss pd_switches
xinterlock vcb1 vcb2 shunt_gate1 shunt_gate2 pgate nbias con coff released vcc vss wake_interlock
.ends sikpa_core
