* sikpa_core: the drawn core (output stage, bias mirror, cascode-base bias, power-down switches)
.subckt sikpa_core b c e bias1 vcb1 mid1 vcc vddl vss iref cb_en bias_en

xos b c vcb2 mid2 e vss output_stage
xmirror iref pgate bias1 b con coff boff vcc vss bias_mirror
xcascode pgate vcb1 vcb2 mid1 mid2 con coff bon boff vcc vss cascode_bias
xswitch cb_en bias_en bias1 b con coff bon boff vddl vcc vss pd_switches

* wire estimates between the blocks; each leaf's own wiring comes from its extraction
cw_b b vss 30f
cw_bias1 bias1 vss 20f
cw_pgate pgate vss 30f
cw_vcb1 vcb1 vss 20f
cw_vcb2 vcb2 vss 20f
cw_mid1 mid1 vss 5f
cw_mid2 mid2 vss 20f
cw_con con vss 30f
cw_coff coff vss 30f
cw_bon bon vss 30f
cw_boff boff vss 30f
.ends sikpa_core
