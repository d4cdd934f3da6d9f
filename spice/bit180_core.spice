.subckt bit180_core in out la lm lb hm c cb trim_1 trim_0 vss

* low-pass arm switches
xs1_0 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1 ; 75 um, junctions end the low-pass ladder
xs1_1 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs1_2 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs1_3 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs1_4 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs1_5 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs1_6 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs1_7 in g1 la vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xs2_0 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_1 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_2 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_3 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_4 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_5 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_6 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_7 out g2 lb vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xr1 c g1 vss rhigh w=0.5u l=5u
xr2 c g2 vss rhigh w=0.5u l=5u

* high-pass arm switches
* drains face ha and hb because the shared drain has the smaller junction,
* and the high-pass t tolerates capacitance less than the ports do
xs3_0 ha g3 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1 ; 60 um, narrower for the match toward 9 GHz
xs3_1 ha g3 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs3_2 ha g3 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs3_3 ha g3 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs3_4 ha g3 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs3_5 ha g3 in vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs4_0 hb g4 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs4_1 hb g4 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs4_2 hb g4 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs4_3 hb g4 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs4_4 hb g4 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs4_5 hb g4 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xr3 cb g3 vss rhigh w=0.5u l=5u
xr4 cb g4 vss rhigh w=0.5u l=5u

* high-pass series capacitors
xc1 ha hm cap_cmim w=18.08u l=18.08u ; 493 fF, a lead well under 90 degrees keeps the t cutoff below 7 GHz
xc2 hb hm cap_cmim w=18.08u l=18.08u

* low-pass shunt capacitor
xc3 lm vss cap_cmim w=13.58u l=13.58u ; 279 fF, trim unit 1 completes it at the default code

* trim units
xc4 t0 lm cap_cmim w=2.74u l=2.74u ; 11.7 fF moves the step by about 1.6 degrees
xs5 t0 g5 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xr5 trim_0 g5 vss rhigh w=0.5u l=5u
xr6 t0 vss vss rhigh w=0.5u l=10u
xc5 t1 lm cap_cmim w=3.78u l=3.78u ; over twice xc4, its switch's off capacitance is in series
xs6 t1 g6 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xr7 trim_1 g6 vss rhigh w=0.5u l=5u
xr8 t1 vss vss rhigh w=0.5u l=10u

* dc returns
xr9 in vss vss rhigh w=0.5u l=10u
xr10 out vss vss rhigh w=0.5u l=10u
xr11 lm vss vss rhigh w=0.5u l=10u
xr12 ha vss vss rhigh w=0.5u l=10u
xr13 hb vss vss rhigh w=0.5u l=10u
.ends
