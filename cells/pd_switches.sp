* pd_switches: VDDL to VCC level shifters, the shutdown interlock, stage-base hold and reference enables
.subckt pd_switches cb_en bias_en sense1 sense2 released con coff bon boff base_off ahead_n ref_off vddl vcc vss

* cb_en shifter
xmp_cb_inv cb_inv cb_en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; lv, VDDL side
xmn_cb_inv cb_inv cb_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn_cb_set cb_hv_n cb_en vss vss sg13_hv_nmos w=12u l=0.45u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; twice the bias_en one, since the wake of the cascode bases starts on this edge
xmn_cb_reset cb_hv cb_inv vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmp_cb_latch_n cb_hv_n cb_hv vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; weak latch
xmp_cb_latch cb_hv cb_hv_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr_cb_hold cb_hv vss vss rhigh w=0.5u l=100u b=0 ; about 320 k, which holds cb_hv low while VCC rises without VDDL and loads the weak latch by only 4 to 10 uA awake

* bias_en shifter
xmp_bias_inv bias_inv bias_en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; lv, VDDL side
xmn_bias_inv bias_inv bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn_bias_set bias_hv_n bias_en vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; three times the latch PMOS at 1.08 V gate drive
xmn_bias_reset bias_hv bias_inv vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmp_bias_latch_n bias_hv_n bias_hv vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; weak latch
xmp_bias_latch bias_hv bias_hv_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr_bias_hold bias_hv vss vss rhigh w=0.5u l=100u b=0 ; as xr_cb_hold, but only for a VCC ramp of 1 us or longer: on a faster one xc_ahead_delay holds bias_hv_n down and the latch sets

* bias enables
xmp_bon bon bias_hv_n vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives about 0.1 pF of gates
xmn_bon bon bias_hv_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_boff boff bias_hv vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_boff boff bias_hv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Stage-base enable. The stage bases are released with bias_en and the release of the wake
* interlock. bon, not bias_hv, drives it, since bias_hv rises through a weak latch device and would
* slow the edge at bias_en.
xmp_held held released vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_held held released vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_base_off_a base_off bon vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives about 0.1 pF of gates and wiring
xmp_base_off_b base_off released vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_base_off_a base_off bon base_off_mid vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; two in series, as strong as one of 2 um
xmn_base_off_b base_off_mid released vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_base_off_mid base_off_mid coff vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; both devices above are off asleep, and a floating node there stalls the operating point

* Reference enables. The references follow con, except that they also wait for the release
* whenever bias_en is up before it (ahead_n low), as when VCC comes up with both enables high.
* bias_hv_n is used rather than bias_hv, since its set device holds it down from the first moment
* of a VCC ramp, and its fall is delayed by about 7 ns here, so that a release that comes just
* after bias_en in a normal wake never knocks the running references off.
xr_ahead_delay bias_hv_n bias_late_n vss rhigh w=0.5u l=30u b=0 ; 98 k
xc_ahead_delay bias_late_n vss cap_cmim w=8u l=8u ; 0.1 pF
xmp_ahead_a ahead_mid bias_late_n vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_ahead_b ahead released ahead_mid vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_ahead_a ahead bias_late_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_ahead_b ahead released vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_ahead_n ahead_n ahead vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_ahead_n ahead_n ahead vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_ref_off_a ref_off con vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_ref_off_b ref_off ahead_n vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_ref_off_a ref_off con ref_off_mid vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; falls with con as fast as coff does
xmn_ref_off_b ref_off_mid ahead_n vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Bias line sense. lines_low is pulled up only once cb is off, and either bias line above
* about 0.3 V holds it down, so con outlives cb_en until the stage bases are discharged.
xmp_lines_up lines_low cb_hv vcc vcc sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; weak
xmp_lines_snap lines_low con vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; finishes the edge once con falls
xmn_sense1 lines_low sense1 vss vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; beats the pull-up with 0.3 V on the line
xmn_sense2 lines_low sense2 vss vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* con = cb_hv or not lines_low
xmp_con_a con cb_hv_n vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; drives about 0.1 pF of gates and 0.14 pF of wiring in the three blocks
xmp_con_b con lines_low vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_con_a con cb_hv_n con_mid vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_con_b con_mid lines_low vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_coff coff con vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_coff coff con vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends pd_switches
