.subckt bit45_core in out t m c cb trim_1 trim_0 vss
* bypass switch
* the drains alternate between in and out, because the shared drain of a two-finger device has about
* half the junction of its two sources and one orientation would load the ports unequally.
xq1_0 in gate1 out vss sg13_lv_nmos w=9u l=0.13u ng=2 rfmode=1  ; 90 um, wider only trades ron for port junction
xq1_1 out gate1 in vss sg13_lv_nmos w=9u l=0.13u ng=2 rfmode=1
xq1_2 in gate1 out vss sg13_lv_nmos w=9u l=0.13u ng=2 rfmode=1
xq1_3 out gate1 in vss sg13_lv_nmos w=9u l=0.13u ng=2 rfmode=1
xq1_4 in gate1 out vss sg13_lv_nmos w=9u l=0.13u ng=2 rfmode=1
xq1_5 out gate1 in vss sg13_lv_nmos w=9u l=0.13u ng=2 rfmode=1
xq1_6 in gate1 out vss sg13_lv_nmos w=9u l=0.13u ng=2 rfmode=1
xq1_7 out gate1 in vss sg13_lv_nmos w=9u l=0.13u ng=2 rfmode=1
xq1_8 in gate1 out vss sg13_lv_nmos w=9u l=0.13u ng=2 rfmode=1
xq1_9 out gate1 in vss sg13_lv_nmos w=9u l=0.13u ng=2 rfmode=1
xrg1 gate1 cb vss rhigh w=0.5u l=5u

* arm switches, drains on t and m
xq2_0 t gate2 m vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1  ; 20 um, in series with the open arm in the reference state
xq2_1 t gate2 m vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xrg2 gate2 cb vss rhigh w=0.5u l=5u
xq3_0 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1  ; 160 um, carries c2 in the delayed state, and its 76 fF off is part of c3
xq3_1 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_2 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_3 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_4 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_5 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_6 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_7 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_8 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_9 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_10 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_11 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_12 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_13 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_14 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_15 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xrg3 gate3 c vss rhigh w=0.5u l=5u

* main capacitor
* twenty of the twenty-three equal 2 um units, so that the main capacitor and the trim draw as one array.
* the small unit keeps a code near 1.1 degrees, because 2.7 um units stepped 1.9 degrees and took the
* delayed state's return loss below 23 dB at the end codes
xc2_0 t m cap_cmim w=2.0u l=2.0u  ; 6.3 fF
xc2_1 t m cap_cmim w=2.0u l=2.0u
xc2_2 t m cap_cmim w=2.0u l=2.0u
xc2_3 t m cap_cmim w=2.0u l=2.0u
xc2_4 t m cap_cmim w=2.0u l=2.0u
xc2_5 t m cap_cmim w=2.0u l=2.0u
xc2_6 t m cap_cmim w=2.0u l=2.0u
xc2_7 t m cap_cmim w=2.0u l=2.0u
xc2_8 t m cap_cmim w=2.0u l=2.0u
xc2_9 t m cap_cmim w=2.0u l=2.0u
xc2_10 t m cap_cmim w=2.0u l=2.0u
xc2_11 t m cap_cmim w=2.0u l=2.0u
xc2_12 t m cap_cmim w=2.0u l=2.0u
xc2_13 t m cap_cmim w=2.0u l=2.0u
xc2_14 t m cap_cmim w=2.0u l=2.0u
xc2_15 t m cap_cmim w=2.0u l=2.0u
xc2_16 t m cap_cmim w=2.0u l=2.0u
xc2_17 t m cap_cmim w=2.0u l=2.0u
xc2_18 t m cap_cmim w=2.0u l=2.0u
xc2_19 t m cap_cmim w=2.0u l=2.0u

* trim units
* the units sit across q2 like the main capacitor, so q2 shorts them in the reference state and a code
* moves only the delayed state.
xs0 t gate_trim0 unit0 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1  ; one unit, about 1.1 degrees a code
xrgt0 gate_trim0 trim_0 vss rhigh w=0.5u l=5u
xct0 unit0 m cap_cmim w=2.0u l=2.0u
xrt0 unit0 vss vss rhigh w=0.5u l=5u
xs1_0 t gate_trim1 unit1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs1_1 t gate_trim1 unit1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xrgt1 gate_trim1 trim_1 vss rhigh w=0.5u l=5u
xct1_0 unit1 m cap_cmim w=2.0u l=2.0u
xct1_1 unit1 m cap_cmim w=2.0u l=2.0u
xrt1 unit1 vss vss rhigh w=0.5u l=5u

* arm capacitor
* with the off capacitance of q3 and the wiring the node m holds about 285 fF, a third above 2 l1/z0^2
* (213 fF). q1's off capacitance and its 17 fF of wiring across the t steepen the delayed state's phase,
* and the larger arm steepens the reference state to match.
xc3_0 m vss cap_cmim w=4.0u l=4.0u  ; 24 fF
xc3_1 m vss cap_cmim w=4.0u l=4.0u
xc3_2 m vss cap_cmim w=4.0u l=4.0u
xc3_3 m vss cap_cmim w=4.0u l=4.0u
xc3_4 m vss cap_cmim w=4.0u l=4.0u

* dc return of in, t and out
xrt t vss vss rhigh w=0.5u l=5u
.ends
