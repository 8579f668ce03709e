* sikpa_core: the drawn core (output stage, bias mirror, cascode-base bias, power-down switches)
.include output_stage.sp
.include bias_mirror.sp
.include cascode_bias.sp
.include pd_switches.sp

.subckt sikpa_core b c e bias1 vcb1 mid1 vcc vddl vss iref cb_en bias_en
xos b c vcb2 mid2 e vss output_stage
xmirror iref pgate bias1 b con coff boff vcc vss bias_mirror
xcascode pgate vcb1 vcb2 mid1 mid2 con coff bon boff vcc vss cascode_bias
xswitch cb_en bias_en bias1 b con coff bon boff vddl vcc vss pd_switches
.ends sikpa_core
