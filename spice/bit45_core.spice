.subckt bit45_core in out t m c cb trim_1 trim_0 vss
* bypass switch
* the drains alternate between in and out, because the shared drain of a two-finger device has about
* half the junction of its two sources and one orientation would load the ports unequally.
xq1_0 in gate1 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1  ; 80 um, a wider switch loses as much in its junctions as it saves in ron
xq1_1 out gate1 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_2 in gate1 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_3 out gate1 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_4 in gate1 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_5 out gate1 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_6 in gate1 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_7 out gate1 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xrg1 gate1 cb vss rhigh w=0.5u l=5u

* arm switches, drains on t and m
xq2_0 t gate2 m vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1  ; 30 um, ron in the arm against junctions on t and m
xq2_1 t gate2 m vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq2_2 t gate2 m vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xrg2 gate2 cb vss rhigh w=0.5u l=5u
xq3_0 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1  ; 50 um, low ron for the delayed match
xq3_1 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_2 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_3 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_4 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xrg3 gate3 c vss rhigh w=0.5u l=5u

* main capacitor
* thirteen units equal to the trim units, so that the core draws as one array of 16 units
xc2_0 t m cap_cmim w=2.25u l=2.25u
xc2_1 t m cap_cmim w=2.25u l=2.25u
xc2_2 t m cap_cmim w=2.25u l=2.25u
xc2_3 t m cap_cmim w=2.25u l=2.25u
xc2_4 t m cap_cmim w=2.25u l=2.25u
xc2_5 t m cap_cmim w=2.25u l=2.25u
xc2_6 t m cap_cmim w=2.25u l=2.25u
xc2_7 t m cap_cmim w=2.25u l=2.25u
xc2_8 t m cap_cmim w=2.25u l=2.25u
xc2_9 t m cap_cmim w=2.25u l=2.25u
xc2_10 t m cap_cmim w=2.25u l=2.25u
xc2_11 t m cap_cmim w=2.25u l=2.25u
xc2_12 t m cap_cmim w=2.25u l=2.25u

* trim units
* the units sit across q2 like the main capacitor, so q2 shorts them in the reference state and a code
* moves only the delayed state.
xs0 t gate_trim0 unit0 vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xrgt0 gate_trim0 trim_0 vss rhigh w=0.5u l=5u
xct0 unit0 m cap_cmim w=2.25u l=2.25u  ; 8 fF, about 1 degree a code
xrt0 unit0 vss vss rhigh w=0.5u l=5u
xs1 t gate_trim1 unit1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xrgt1 gate_trim1 trim_1 vss rhigh w=0.5u l=5u
xct1_0 unit1 m cap_cmim w=2.25u l=2.25u
xct1_1 unit1 m cap_cmim w=2.25u l=2.25u
xrt1 unit1 vss vss rhigh w=0.5u l=5u

* dc return of in, t and out
xrt t vss vss rhigh w=0.5u l=5u
.ends
