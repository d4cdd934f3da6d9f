.subckt bit90_core in out r line_in line_out c cb trim_1 trim_0 vss

* reference path
xq1 in g1 r vss sg13_lv_nmos w=150u l=0.13u ng=30 rfmode=1       ; 4 ohm on, sets return loss at ss_hot
xq2 r g2 out vss sg13_lv_nmos w=150u l=0.13u ng=30 rfmode=1       ; 4 ohm on, sets return loss at ss_hot
xr1 g1 cb vss rhigh w=0.5u l=5u
xr2 g2 cb vss rhigh w=0.5u l=5u

* delayed path
xq3 in g3 line_in vss sg13_lv_nmos w=150u l=0.13u ng=30 rfmode=1  ; same as q1 so both states load the ports alike
xq4 line_out g4 out vss sg13_lv_nmos w=150u l=0.13u ng=30 rfmode=1
xr3 g3 c vss rhigh w=0.5u l=5u
xr4 g4 c vss rhigh w=0.5u l=5u
xr5 line_in vss vss rhigh w=0.5u l=5u
xr6 line_out vss vss rhigh w=0.5u l=5u

* resonator ground
xq5 r g5 vss vss sg13_lv_nmos w=50u l=0.13u ng=10 rfmode=1        ; 13 ohm, far below the off q1 and q2 at 12 GHz
xr7 g5 c vss rhigh w=0.5u l=5u

* resonator capacitor
xc1 r vss cap_cmim w=9.7u l=9.7u                         ; 141 fF, switches and trim supply the rest of 295 fF

* trim, weight 1
xc2 r plate_0 cap_cmim w=3.3u l=3.3u                     ; about 1.7 degrees a code at tt
xq6 plate_0 g6 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1   ; unit q about 12, small off capacitance
xr8 g6 trim_0 vss rhigh w=0.5u l=5u
xr9 plate_0 vss vss rhigh w=0.5u l=5u

* trim, weight 2
xc3 r plate_1 cap_cmim w=3.3u l=3.3u
xc4 r plate_1 cap_cmim w=3.3u l=3.3u
xq7 plate_1 g7 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
xr10 g7 trim_1 vss rhigh w=0.5u l=5u
xr11 plate_1 vss vss rhigh w=0.5u l=5u

.ends
