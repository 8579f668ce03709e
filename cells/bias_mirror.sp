* bias_mirror: hv PMOS copies of IREF, npn13G2 references near their stages' densities, rppd ballast, start kick
.subckt bias_mirror iref pgate bias1 bias2 con ahead_n ref_off base_off vcc vss

* IREF input, always on
xmn_in iref iref vss vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; mirror unit, 100 uA at 0.3 V overdrive, 80 um2 for matching

* pgate line for cascode_bias, up while con is high
xmn_pg_copy pg_sink iref vss vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; one mirror unit
xmn_pg_on pgate con pg_sink vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; switch, under 20 mV at 100 uA
xmp_pg pgate pgate vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; pgate unit, 100 uA, small gate so pgate settles in 3 ns
xmp_pg_off pgate con vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; parks pgate at VCC

* Copy line for the references, up while con is high. The references run from cb_en on, so at
* bias_en only the stage bases are left to charge. base_off holds the stage bases down until then.
xmn_cp_copy0 cp_sink iref vss vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; two mirror units, 200 uA
xmn_cp_copy1 cp_sink iref vss vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmn_cp_on copy_gate con cp_sink vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; switch
xmp_cp0 copy_gate copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; copy unit, 100 uA, L = 1 um keeps the ratio with 0.6 V across a copy
xmp_cp1 copy_gate copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_cp_off copy_gate con vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; parks the copy line at VCC
xmp_cp_hold copy_gate ahead_n vcc vcc sg13_hv_pmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; holds the copy line within 0.3 V of VCC against its 200 uA sink while the references wait for the release

* driver reference copies, 12 units, 1.2 mA
xmp_copy1_0 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_1 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_2 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_3 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_4 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_5 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_6 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_7 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_8 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_9 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_10 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_11 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* output stage reference copies, 16 units, 1.6 mA
xmp_copy2_00 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_01 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_02 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_03 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_04 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_05 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_06 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_07 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_08 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_09 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_10 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_11 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_12 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_13 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_14 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_15 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* References, two a stage. Each reference's rsil emitter resistor carries the part of its base
* voltage that the stage's own emitter resistance needs, and the Vbe step between the two current
* densities is the part that does not scale with the rsil sheet: at the kit's resistor corners
* rsil moves by 14 % either way, so the references run at or near their stage's density and that
* step stays small. At a quarter of the output stage density the step was near 40 mV and the stage
* current moved by -17 % at ss devices with bcs passives; at the density it moves by 4 %.
* Each base resistor is the stage's feed times the stage ratio plus an extra drop, which lifts the
* stage by about the base current it takes from its reference.
xq_ref1a ref1 base1 emit1 vss npn13G2 Nx=1 ; 0.6 mA, half the driver density
xq_ref1b ref1 base1 emit1 vss npn13G2 Nx=1
xr_emit1 emit1 vss vss rsil w=5u l=20.000u b=0 ; 30 ohm, 36 mV: the Vbe step at half the density
xr_base1 ref1 base1 vss rppd w=0.5u l=98.000u b=0 ; 51 k, the driver's 4 k feed times its ratio of 10, and the lift
xc_speed1 ref1 base1 cap_cmim w=5u l=5u ; carries the base with the collector as the start kick ends
xr_ballast1 ref1 bias1 vss rppd w=0.5u l=7.7u b=0 ; 4 k, the driver's base feed
xq_ref2a ref2 base2 emit2 vss npn13G2 Nx=1 ; 0.8 mA, the output stage density
xq_ref2b ref2 base2 emit2 vss npn13G2 Nx=1
xr_emit2 emit2 vss vss rsil w=5u l=13.700u b=0 ; 21 ohm, 33 mV, the stage's own 8 ohm ballast at 4 mA
xr_base2 ref2 base2 vss rppd w=0.5u l=11.000u b=0 ; 5.7 k, the stage's 0.3 k feed times its ratio of 15, and the lift
xc_speed2 ref2 base2 cap_cmim w=5u l=5u
xr_ballast2 ref2 bias2 vss rppd w=1u l=0.9u b=0 ; 0.3 k, the output stage's base feed

* Start kick. For about 10 ns after ref_off falls, start shorts both reference base resistors, so
* each reference starts as a plain diode and none conducts at a high Vce while its base catches
* up. The kick is over well before bias_en, 20 ns after cb_en.
xr_start_delay con start_late vss rhigh w=0.5u l=30u b=0 ; 98 k
xc_start_delay start_late vss cap_cmim w=11.5u l=11.5u ; 0.2 pF
xmn_start_reset start_late ref_off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_start_a start_mid ref_off vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_start_b start start_late start_mid vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_start_a start ref_off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_start_b start start_late vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_start1 ref1 start base1 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_start2 ref2 start base2 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* power-down pull-downs
* ref_off holds the references down and base_off the stage bases.
xmn_off_ref1 ref1 ref_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_off_ref2 ref2 ref_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_off_bias1 bias1 base_off vss vss sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; holds the driver base under 0.1 V against its reference through the 4 k feed
xmn_off_bias2 bias2 base_off vss vss sg13_hv_nmos w=32u l=0.45u ng=4 ad=4.48p as=6.72p pd=32.96u ps=49.44u ; sinks the 1.6 mA of the running reference through the 0.3 k feed with the base under 0.15 V
.ends bias_mirror
