.subckt bit22_core in out t m c cb trim_1 trim_0 vss
* bypass switch
* the drains alternate between in and out, because the shared drain of a two-finger device has about
* half the junction of its two sources and one orientation would load the ports unequally.
xq1_0 in gate1 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1  ; 100 um, near the least loss of ron against the lossy junctions of the rf model
xq1_1 out gate1 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_2 in gate1 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_3 out gate1 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_4 in gate1 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_5 out gate1 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_6 in gate1 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_7 out gate1 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_8 in gate1 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_9 out gate1 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xrg1 gate1 cb vss rhigh w=0.5u l=5u

* arm switches, drains on t and m
xq2_0 t gate2 m vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1  ; 10 um, in series with the open arm in the reference state
xrg2 gate2 cb vss rhigh w=0.5u l=5u
xq3_0 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1  ; 50 um, carries c2 in the delayed state
xq3_1 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_2 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_3 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_4 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xrg3 gate3 c vss rhigh w=0.5u l=5u

* main capacitor
* every capacitor of the core is the same 2 um unit (6.3 fF), so that the arm, main and trim
* capacitors draw as one array
xc2_0 t m cap_cmim w=2.0u l=2.0u  ; ten units, the rest of c2 is the off capacitance of q2 and the trim
xc2_1 t m cap_cmim w=2.0u l=2.0u
xc2_2 t m cap_cmim w=2.0u l=2.0u
xc2_3 t m cap_cmim w=2.0u l=2.0u
xc2_4 t m cap_cmim w=2.0u l=2.0u
xc2_5 t m cap_cmim w=2.0u l=2.0u
xc2_6 t m cap_cmim w=2.0u l=2.0u
xc2_7 t m cap_cmim w=2.0u l=2.0u
xc2_8 t m cap_cmim w=2.0u l=2.0u
xc2_9 t m cap_cmim w=2.0u l=2.0u

* trim units
* the units sit across q2 like the main capacitor, so q2 shorts them in the reference state and a code
* moves only the delayed state.
xs0 t gate_trim0 unit0 vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xrgt0 gate_trim0 trim_0 vss rhigh w=0.5u l=5u
xct0 unit0 m cap_cmim w=2.0u l=2.0u  ; about 0.85 degree a code
xrt0 unit0 vss vss rhigh w=0.5u l=5u
xs1 t gate_trim1 unit1 vss sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
xrgt1 gate_trim1 trim_1 vss rhigh w=0.5u l=5u
xct1_0 unit1 m cap_cmim w=2.0u l=2.0u
xct1_1 unit1 m cap_cmim w=2.0u l=2.0u
xrt1 unit1 vss vss rhigh w=0.5u l=5u

* arm capacitor
* ten units, because the drawn core adds about 23 fF of wiring on m. with q3 and q2 the node m then holds
* about 135 fF, a fifth above 2 l1/z0^2 (112 fF). q1's off capacitance and the wiring across the t steepen
* the delayed state's phase, and the larger arm steepens the reference state to match, which costs return
* loss at the band edges.
xc3_0 m vss cap_cmim w=2.0u l=2.0u
xc3_1 m vss cap_cmim w=2.0u l=2.0u
xc3_2 m vss cap_cmim w=2.0u l=2.0u
xc3_3 m vss cap_cmim w=2.0u l=2.0u
xc3_4 m vss cap_cmim w=2.0u l=2.0u
xc3_5 m vss cap_cmim w=2.0u l=2.0u
xc3_6 m vss cap_cmim w=2.0u l=2.0u
xc3_7 m vss cap_cmim w=2.0u l=2.0u
xc3_8 m vss cap_cmim w=2.0u l=2.0u
xc3_9 m vss cap_cmim w=2.0u l=2.0u

* dc return of in, t and out
xrt t vss vss rhigh w=0.5u l=5u
.ends
