* bias_mirror: hv PMOS copies of IREF, three npn13G2 references a stage, rppd ballast, wake kick
.subckt bias_mirror iref pgate bias1 bias2 con coff bon boff vcc vss

* IREF input, always on
xmn_in iref iref vss vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; mirror unit, 100 uA at 0.3 V overdrive, 80 um2 for matching

* pgate line for cascode_bias, up while con is high
xmn_pg_copy pg_sink iref vss vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; one mirror unit
xmn_pg_on pgate con pg_sink vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; switch, under 20 mV at 100 uA
xmp_pg pgate pgate vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; pgate unit, 100 uA, small gate so pgate settles in 3 ns
xmp_pg_off pgate con vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; parks pgate at VCC

* Copy line for the references, up while con is high. The references run from cb_en on, so at
* bias_en only the stage bases are left to charge. boff holds the stage bases down until then.
xmn_cp_copy0 cp_sink iref vss vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; two mirror units, 200 uA
xmn_cp_copy1 cp_sink iref vss vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmn_cp_on copy_gate con cp_sink vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; switch
xmp_cp0 copy_gate copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; copy unit, 100 uA, L = 1 um keeps the ratio with 0.6 V across a copy
xmp_cp1 copy_gate copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_cp_off copy_gate con vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; parks the copy line at VCC

* driver reference copies, 36 units
xmp_copy1_00 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_01 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_02 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_03 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_04 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_05 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_06 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_07 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_08 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_09 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_10 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_11 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_12 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_13 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_14 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_15 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_16 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_17 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_18 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_19 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_20 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_21 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_22 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_23 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_24 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_25 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_26 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_27 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_28 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_29 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_30 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_31 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_32 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_33 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_34 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy1_35 ref1 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* output stage reference copies, 22 units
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
xmp_copy2_16 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_17 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_18 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_19 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_20 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xmp_copy2_21 ref2 copy_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* References and ballast. Each base resistor is the ballast times the stage ratio plus 12 %
* (driver) or 22 % (output stage). The extra drop lifts the stage by about the base current it
* takes from its reference, so the stage currents stay centered for beta from 230 to 1900.
* The kit gives every npn13G2 a 10 % area spread whatever its size, so each reference is three
* devices. Against the ten driver devices that takes the ratio's spread from 10 % to 6.6 %, and
* against the three output stage devices from 9.1 % to 8.2 %.
xq_ref1a ref1 base1 vss vss npn13G2 Nx=1 ; driver density, 1.2 mA an emitter
xq_ref1b ref1 base1 vss vss npn13G2 Nx=1
xq_ref1c ref1 base1 vss vss npn13G2 Nx=1
xc_speed1 ref1 base1 cap_cmim w=6u l=6u ; carries the base with the collector as the copy line comes up, so no reference conducts at a high Vce
xr_base1a ref1 base1_tap vss rppd w=0.5u l=44.5u b=0 ; 26 k with the lower part, 3.6 times the ballast
xr_base1b base1_tap base1 vss rppd w=0.5u l=5.5u b=0
xr_ballast1a ref1 ballast1_tap vss rppd w=0.5u l=12.5u b=0 ; 7.2 k with the lower part, isolation and ballast for the driver base
xr_ballast1b ballast1_tap bias1 vss rppd w=0.5u l=1.5u b=0
xq_ref2a ref2 base2 vss vss npn13G2 Nx=1 ; output stage density, 0.8 mA an emitter
xq_ref2b ref2 base2 vss vss npn13G2 Nx=1
xq_ref2c ref2 base2 vss vss npn13G2 Nx=1
xc_speed2 ref2 base2 cap_cmim w=8u l=8u
xr_base2 ref2 base2 vss rppd w=0.5u l=100.8u b=0 ; 54 k, 12.2 times the ballast
xr_ballast2 ref2 bias2 vss rppd w=0.5u l=8.3u b=0 ; 4.4 k, isolation and ballast for the output stage bases

* Wake kick. For about 10 ns after bon rises, kick shorts the top of the driver's ballast and of
* its reference's base resistor in the same proportion, so the driver base and its input plate
* charge through 0.8 k instead of 7.2 k while the base current compensation still holds.
xr_kick_delay bon kick_late vss rhigh w=0.5u l=30u b=0
xc_kick_delay kick_late vss cap_cmim w=11.5u l=11.5u
xmn_kick_reset kick_late boff vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_kick_a kick_mid boff vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_kick_b kick kick_late kick_mid vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_kick_a kick boff vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_kick_b kick kick_late vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_kick_ballast1 ref1 kick ballast1_tap vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.8p as=5.3p pd=21.52u ps=31.06u
xmn_kick_base1 ref1 kick base1_tap vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* power-down pull-downs
* The references are released with con, the stage bases with bon.
xmn_off_ref1 ref1 coff vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_off_ref2 ref2 coff vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_off_bias1 bias1 boff vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stage base and its 0.5 pF match below 0.15 V within 2 ns
xmn_off_bias2 bias2 boff vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends bias_mirror
