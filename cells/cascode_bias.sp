* cascode_bias: npn13G2 diode stack, VGS-matched hv PMOS followers, wake boost
.subckt cascode_bias pgate vcb1 vcb2 mid1 mid2 shunt_gate1 shunt_gate2 nbias con coff bon boff vcc vss

* Stack. The rhigh top resistor against the rppd and rsil bottom string cancels the Vbe drift
* of the target node over temperature.
xmp_stack_on stack_top pulldown_gate vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; on the slow pull-down gate, so the Vbe node stays up while the bases fall
xr_top stack_top target vss rhigh w=2u l=3.7u b=0 ; 2.7 k, sets the 0.5 VCC slope with the bottom string
xmp_inject0 target pgate vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; three pgate units, 300 uA, a third of it for the replica
xmp_inject1 target pgate vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_inject2 target pgate vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xr_bottom target stack_mid vss rppd w=1u l=5.75u b=0 ; 1.55 k, trims the VCB level
xr_warm stack_mid vbe vss rsil w=1u l=110u b=0 ; 0.76 k of rsil, its +3100 ppm/K is the temperature trim
xq_stack vbe vbe vss vss npn13G2 Nx=1 ; one-Vbe node, about 0.3 mA
xc_hold vbe vss cap_cmim w=26u l=26u ; 1 pF, keeps the middle nodes up while the cascode bases fall
xmn_stack_off vbe coff vss vss sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak, so the hold capacitor decays over tens of ns

* local NMOS bias line, 50 uA a unit
xmp_nfeed nbias pgate vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; one pgate unit
xmn_ndiode0 nbias nbias vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; small units so the line comes up fast at wake
xmn_ndiode1 nbias nbias vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmn_noff nbias coff vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Boost enable, con and boff. The drawn cell puts 50 to 60 fF of wiring on each of boost_n and
* boost, where minimum gates let the boost lag con by 2.7 ns at slow_cold, so these are wider.
xmp_boost_na boost_n con vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_boost_nb boost_n boff vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_boost_na boost_n con boost_mid vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_boost_nb boost_mid boff vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_boost boost boost_n vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xmn_boost boost boost_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Base pull-downs turn on over about 15 ns through this RC and turn off at once. A fast
* pull-down drags the middle nodes down through the upper Cbe and puts 1.5 V on a device
* that still carries its Cbc current.
xr_pulldown pulldown_gate coff vss rhigh w=0.5u l=30u b=0 ; 98 k
xc_pulldown pulldown_gate vss cap_cmim w=11.5u l=11.5u ; 0.2 pF
xmn_pulldown_reset pulldown_gate con vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* VGS replica
xmp_replica follower_gate follower_gate target vcc sg13_hv_pmos w=40u l=0.5u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u ; a follower at its current, n-well on VCC like the followers
xmn_rsink0 follower_gate nbias vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; two units, 100 uA, also slews the gate at wake
xmn_rsink1 follower_gate nbias vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmp_gate_off follower_gate con vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; follower gate to VCC asleep

* Driver cascode base. The follower runs at a fixed 100 uA and the NMOS shunt takes the rest
* of the pull-up, so the base current of the upper device does not move VCB.
xmp_follower1 shunt_gate1 follower_gate vcb1 vcc sg13_hv_pmos w=40u l=0.5u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u ; 100 uA
xmn_fsink1_0 shunt_gate1 nbias vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; two units, 100 uA
xmn_fsink1_1 shunt_gate1 nbias vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmn_shunt1 vcb1 shunt_gate1 vss vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; takes the pull-up and boost current above 100 uA
xmn_shunt_off1 shunt_gate1 coff vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_pullup1_0 vcb1 pgate vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; two pgate units, 200 uA, covers 100 uA follower and 52 uA base current at slow
xmp_pullup1_1 vcb1 pgate vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xr_boost1 vcc boost_top1 vss rppd w=2u l=7u b=0 ; 0.94 k, about 0.8 mA at the start of the wake
xmn_boost1 boost_top1 boost vcb1 vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; source follower, stops near VCC - 0.9 V
xr_bypass1 vcb1 bypass1 vss rppd w=2u l=3u b=0 ; 420 ohm feed, the zero that keeps the shunt loop stable
xc_bypass1 bypass1 vss cap_cmim w=35u l=35u ; 1.8 pF
xmn_base_off1 vcb1 pulldown_gate vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; under 400 ohm asleep
* The resistor alone lets the cascode base outrun the middle node at wake (ff, 1.9 V, 85 C), so a
* follower on the boost line lifts the middle node to about VCC - 1 V as the base starts to rise.
xr_precharge1 vbe mid1 vss rppd w=1u l=57u b=0 ; 15 k, holds the middle node while the bases fall
xmn_precharge1 vcc boost mid1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; off once bias_en rises

* Output stage cascode base
xmp_follower2 shunt_gate2 follower_gate vcb2 vcc sg13_hv_pmos w=40u l=0.5u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u ; 100 uA
xmn_fsink2_0 shunt_gate2 nbias vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; two units, 100 uA
xmn_fsink2_1 shunt_gate2 nbias vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmn_shunt2 vcb2 shunt_gate2 vss vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; takes the pull-up and boost current above 100 uA
xmn_shunt_off2 shunt_gate2 coff vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_pullup2_0 vcb2 pgate vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; two and a half pgate units, 250 uA, covers 100 uA follower and 91 uA base current at slow
xmp_pullup2_1 vcb2 pgate vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_pullup2_2 vcb2 pgate vcc vcc sg13_hv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xr_boost2 vcc boost_top2 vss rppd w=2u l=7u b=0 ; 0.94 k
xmn_boost2 boost_top2 boost vcb2 vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; source follower, stops near VCC - 0.9 V
xr_bypass2 vcb2 bypass2 vss rppd w=2u l=3u b=0 ; 420 ohm feed
xc_bypass2 bypass2 vss cap_cmim w=35u l=35u ; 1.8 pF
xmn_base_off2 vcb2 pulldown_gate vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; under 400 ohm asleep
xr_precharge2 vbe mid2 vss rppd w=1u l=57u b=0 ; 15 k, holds the middle node while the bases fall
xmn_precharge2 vcc boost mid2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends cascode_bias
