.subckt bit11_core in out t m c cb trim_1 trim_0 vss
* bypass switch
* the drains alternate between in and out, because the shared drain of a two-finger device has about
* half the junction of its two sources and one orientation would load the ports unequally.
xq1_0 in gate1 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1  ; 80 um, ron comparable with 2 w0 l1, hence the larger l1
xq1_1 out gate1 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_2 in gate1 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_3 out gate1 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_4 in gate1 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_5 out gate1 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_6 in gate1 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq1_7 out gate1 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xrg1 gate1 cb vss rhigh w=0.5u l=5u

* arm switches, drains on t and m
xq2_0 t gate2 m vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1  ; 10 um, in series with the open arm in the reference state
xrg2 gate2 cb vss rhigh w=0.5u l=5u
xq3_0 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1  ; 30 um, carries c2 in the delayed state
xq3_1 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq3_2 m gate3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xrg3 gate3 c vss rhigh w=0.5u l=5u

* main capacitor
* every capacitor of the core is the same 2.4 um unit (9.0 fF), so that the arm, main and trim
* capacitors draw as one array
xc2_0 t m cap_cmim w=2.4u l=2.4u  ; three units, the rest of c2 is the off capacitance of q2 and the trim
xc2_1 t m cap_cmim w=2.4u l=2.4u
xc2_2 t m cap_cmim w=2.4u l=2.4u

* trim units
* the units sit across q2 like the main capacitor, so q2 shorts them in the reference state and a code
* moves only the delayed state.
xs0 t gate_trim0 unit0 vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xrgt0 gate_trim0 trim_0 vss rhigh w=0.5u l=5u
xct0 unit0 m cap_cmim w=2.4u l=2.4u  ; about 1 degree a code, to span the corner spread of ron in q1
xrt0 unit0 vss vss rhigh w=0.5u l=5u
xs1 t gate_trim1 unit1 vss sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
xrgt1 gate_trim1 trim_1 vss rhigh w=0.5u l=5u
xct1_0 unit1 m cap_cmim w=2.4u l=2.4u
xct1_1 unit1 m cap_cmim w=2.4u l=2.4u
xrt1 unit1 vss vss rhigh w=0.5u l=5u

* arm capacitor
* two units, because the gate wiring of the drawn q1 adds shunt capacitance at in and out in the reference
* state alone, and one unit less on m offsets it, which keeps the step flat over the band
xc3_0 m vss cap_cmim w=2.4u l=2.4u
xc3_1 m vss cap_cmim w=2.4u l=2.4u

* dc return of in, t and out
xrt t vss vss rhigh w=0.5u l=5u
.ends
