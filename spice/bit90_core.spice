.subckt bit90_core in out r line_in line_out c cb trim_1 trim_0 vss

* reference path
* 10 um fingers lose less in their junctions than 5 um ones. Drains face the ports, so the
* larger source junctions sit at r and at the line ends, where the resonator and the line absorb them
xq1_0 in g1 r vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1          ; 80 um, narrower than q3 because its source junctions load r
xq1_1 in g1 r vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq1_2 in g1 r vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq1_3 in g1 r vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq2_0 out g2 r vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq2_1 out g2 r vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq2_2 out g2 r vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq2_3 out g2 r vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xr1 g1 cb vss rhigh w=0.5u l=5u
xr2 g2 cb vss rhigh w=0.5u l=5u

* delayed path
xq3_0 in g3 line_in vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1    ; 100 um, on-resistance against junction loss
xq3_1 in g3 line_in vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq3_2 in g3 line_in vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq3_3 in g3 line_in vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq3_4 in g3 line_in vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq4_0 out g4 line_out vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq4_1 out g4 line_out vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq4_2 out g4 line_out vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq4_3 out g4 line_out vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq4_4 out g4 line_out vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xr3 g3 c vss rhigh w=0.5u l=5u
xr4 g4 c vss rhigh w=0.5u l=5u
xr5 line_in vss vss rhigh w=0.5u l=5u
xr6 line_out vss vss rhigh w=0.5u l=5u

* resonator ground
xq5_0 r g5 vss vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1         ; 100 um, shorts the bridge through the off q1 and q2
xq5_1 r g5 vss vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq5_2 r g5 vss vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq5_3 r g5 vss vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xq5_4 r g5 vss vss sg13_lv_nmos w=20u l=0.13u ng=2 rfmode=1
xr7 g5 c vss rhigh w=0.5u l=5u

* resonator capacitor
xc1_0 r vss cap_cmim w=3u l=3u                                      ; 14 fF units, the switch junctions at r supply most of the resonator capacitance
xc1_1 r vss cap_cmim w=3u l=3u

* trim, weight 1
xc2 r plate_0 cap_cmim w=3u l=3u                                    ; about 1.1 degrees a code at tt
xq6_0 plate_0 g6 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xr8 g6 trim_0 vss rhigh w=0.5u l=5u
xr9 plate_0 vss vss rhigh w=0.5u l=5u

* trim, weight 2
xc3 r plate_1 cap_cmim w=3u l=3u
xc4 r plate_1 cap_cmim w=3u l=3u
xq7_0 plate_1 g7 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xq7_1 plate_1 g7 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xr10 g7 trim_1 vss rhigh w=0.5u l=5u
xr11 plate_1 vss vss rhigh w=0.5u l=5u

.ends
