.subckt bit45_core in out t m c cb trim_1 trim_0 vss
* bypass and arm switches
xq1 in gate1 out vss sg13_lv_nmos w=140u l=0.13u ng=28 rfmode=1  ; low ron for return loss in the reference state
xrg1 gate1 cb vss rhigh w=0.5u l=5u
xq2 t gate2 m vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1  ; carries the arm current, coff counts in c2
xrg2 gate2 cb vss rhigh w=0.5u l=5u
xq3 m gate3 vss vss sg13_lv_nmos w=34u l=0.13u ng=7 rfmode=1  ; ron brings the delayed loss near the reference loss
xrg3 gate3 c vss rhigh w=0.5u l=5u

* main capacitor and arm capacitor
xc2 t m cap_cmim w=7.63u l=7.63u
xc3 m vss cap_cmim w=4u l=4u  ; part of c3, keeps the step flatter over the band

* trim units
* the units sit across q2 like the main capacitor, so q2 shorts them in the reference state and a code
* moves only the delayed state.
xs0 t gate_trim0 unit0 vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xrgt0 gate_trim0 trim_0 vss rhigh w=0.5u l=5u
xct0 unit0 m cap_cmim w=2.6u l=2.6u  ; about 1.2 degrees a code
xrt0 unit0 vss vss rhigh w=0.5u l=5u
xs1 t gate_trim1 unit1 vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xrgt1 gate_trim1 trim_1 vss rhigh w=0.5u l=5u
xct1a unit1 m cap_cmim w=2.6u l=2.6u
xct1b unit1 m cap_cmim w=2.6u l=2.6u
xrt1 unit1 vss vss rhigh w=0.5u l=5u

* dc return of in, t and out
xrt t vss vss rhigh w=0.5u l=5u
.ends
