* wake_interlock: releases the stage bases once both cascode bases are at target, latched until con falls
.subckt wake_interlock vcb1 vcb2 shunt1 shunt2 pgate nbias con coff released vcc vss

* Wake feeds. Until the release half a pgate unit more pulls each cascode base up, which brings
* the bases to target about 1.5 ns sooner and so the release that much further ahead of bias_en.
* The switch is on the drain side, so that opening it barely moves pgate.
xmp_feed1 feed1 pgate vcc vcc sg13_hv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 50 uA, half a pgate unit
xmp_feed_on1 vcb1 released feed1 vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_feed2 feed2 pgate vcc vcc sg13_hv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmp_feed_on2 vcb2 released feed2 vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Detectors. Each follower of cascode_bias compares its cascode base with target through the VGS
* replica, and its shunt conducts only once the base has reached target with the pull-ups still
* in saturation. A detector of two fifths of the shunt, against a twentieth of a pgate unit and a
* weak pull-up, trips at about 22 uA of shunt current, under a quarter of what the shunt carries
* at target before the stage starts. The detectors stay on while awake, so that the set path and
* not the keeper alone holds the release there, which the awake operating point needs to converge.
xmp_det_ref1 det1 pgate vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 5 uA
xmp_det_weak1 det1 coff vcc vcc sg13_hv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; about 4 uA, holds det1 up while VCC ramps in and pgate is not yet a bias
xmn_det1 det1 shunt1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_det_park1 det1 con vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_det_low1 det1 vcb1 vcc vcc sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds det1 up while vcb1 is more than a PMOS threshold below VCC, as it is all through a ramp of VCC; off well before vcb1 reaches target
xmp_det_inv1 det1_n det1 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the NMOS, so it trips early in the fall of det1
xmn_det_inv1 det1_n det1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_det_ref2 det2 pgate vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_det_weak2 det2 coff vcc vcc sg13_hv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_det2 det2 shunt2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_det_park2 det2 con vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_det_low2 det2 vcb2 vcc vcc sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_det_inv2 det2_n det2 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_det_inv2 det2_n det2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Release latch on held, high while the bases are held. Both detectors set it, through a device on
* nbias, so that it can be set only once the bias lines are up: while VCC ramps in, the shunt
* gates float and the logic sits half way. Below about 1.2 V of VCC the pull-ups cannot hold the
* bases at target either, the shunts carry nothing, and the bases stay held. Once set the latch
* holds through the dip of VCB as the stages start, which would otherwise let a detector chatter,
* until con falls.
xmn_set1 held det1_n set_a vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_set2 set_a det2_n set_b vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_set_bias set_b nbias vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_set_a_off set_a coff vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; asleep all three set devices are off, and a floating node between them stalls the operating point
xmn_set_b_off set_b coff vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_release_reset held con vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; beats the keeper
xmp_keep held released vcc vcc sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; weak, so the set path beats it at once
xmn_keep held released vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; weaker than the PMOS keeper, which with the resistor settles the latch held on any ramp
xr_release_hold vcc held vss rhigh w=0.5u l=100u b=0 ; about 320 k, conducts from 0 V, so held starts high on any ramp of VCC; 6 uA awake
xc_release_hold vcc held cap_cmim w=8u l=8u ; 0.1 pF, carries held up with a fast ramp of VCC, against the drain junctions that couple released up with it
xmp_released released held vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; drives the 0.15 pF strap to pd_switches within 0.3 ns
xmn_released released held vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; as strong as the PMOS, so that a held half way while VCC ramps in keeps released low
.ends wake_interlock
