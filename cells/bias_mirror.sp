* bias_mirror: hv PMOS copies of IREF, one npn13G2 reference a stage, rppd ballast
.subckt bias_mirror iref pgate bias1 bias2 con coff bon boff vcc vss

* IREF input, always on
xmn_in iref iref vss vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; mirror unit, 100 uA at 0.3 V overdrive, 80 um2 for matching

* pgate line for cascode_bias, up while con is high
xmn_pg_copy pg_sink iref vss vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; one mirror unit
xmn_pg_on pgate con pg_sink vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; switch, under 20 mV at 100 uA
xmp_pg pgate pgate vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; pgate unit, 100 uA, small gate so pgate settles in 3 ns
xmp_pg_off pgate con vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; parks pgate at VCC

* copy line for the references, up while bon is high
xmn_cp_copy0 cp_sink iref vss vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; two mirror units, 200 uA
xmn_cp_copy1 cp_sink iref vss vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmn_cp_on copy_gate bon cp_sink vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; switch
xmp_cp0 copy_gate copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; copy unit, 100 uA, L = 1 um keeps the ratio with 0.6 V across a copy
xmp_cp1 copy_gate copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_cp_off copy_gate bon vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; parks the copy line at VCC

* driver reference copies, 24 units
xmp_copy1_00 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_01 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_02 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_03 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_04 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_05 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_06 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_07 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_08 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_09 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_10 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_11 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_12 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_13 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_14 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_15 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_16 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_17 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_18 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_19 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_20 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_21 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_22 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy1_23 ref1 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* output stage reference copies, 15 units
xmp_copy2_00 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy2_01 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy2_02 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy2_03 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy2_04 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy2_05 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy2_06 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy2_07 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy2_08 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy2_09 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy2_10 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy2_11 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy2_12 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy2_13 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xmp_copy2_14 ref2 copy_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* References and ballast. Each base resistor is the ballast times the stage ratio plus 12 %
* (driver) or 22 % (output stage). The extra drop lifts the stage by about the base current it
* takes from its reference, so the stage currents stay centered for beta from 230 to 1900.
* The kit gives every npn13G2 a 10 % area spread whatever its size, so each reference is two
* devices, which takes the ratio's spread from 14 % to 10 % against the split stages.
xq_ref1a ref1 base1 vss vss npn13G2 Nx=1 ; driver density, 1.2 mA an emitter
xq_ref1b ref1 base1 vss vss npn13G2 Nx=1
xr_base1 ref1 base1 vss rppd w=0.5u l=76.5u b=0 ; 40 k, 5.6 times the ballast
xr_ballast1 ref1 bias1 vss rppd w=0.5u l=14u b=0 ; 7.2 k, isolation and ballast for the driver base
xq_ref2a ref2 base2 vss vss npn13G2 Nx=1 ; output stage density, 0.8 mA an emitter
xq_ref2b ref2 base2 vss vss npn13G2 Nx=1
xr_base2 ref2 base2 vss rppd w=0.5u l=154u b=0 ; 82 k, 18.3 times the ballast
xr_ballast2 ref2 bias2 vss rppd w=0.5u l=8.3u b=0 ; 4.4 k, isolation and ballast for the output stage bases

* power-down pull-downs
xmn_off_ref1 ref1 boff vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_off_ref2 ref2 boff vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_off_bias1 bias1 boff vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stage base and its 0.5 pF match below 0.15 V within 2 ns
xmn_off_bias2 bias2 boff vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire load estimates
cw_pgate pgate vss 30f
cw_copy_gate copy_gate vss 20f
cw_ref1 ref1 vss 10f
cw_ref2 ref2 vss 10f
cw_bias1 bias1 vss 20f
cw_bias2 bias2 vss 20f
.ends bias_mirror
