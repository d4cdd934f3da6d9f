.subckt bit180_core in out la lm1 lm2 lm3 lb ha hm1 hm2 hm3 hb c cb trim_1 trim_0 vss

* low-pass arm switches
* every switch has its drain on the port, because the off arm then loads the port with the smaller
* shared drain junction and the arms take up the larger source junctions
xs1_0 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1 ; 80 um, near the least loss of ron against the lossy junctions
xs1_1 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs1_2 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs1_3 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs1_4 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs1_5 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs1_6 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs1_7 in g1 la vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_0 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_1 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_2 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_3 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_4 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_5 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_6 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs2_7 out g2 lb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xr1 c g1 vss rhigh w=0.5u l=5u
xr2 c g2 vss rhigh w=0.5u l=5u

* high-pass arm switches
xs3_0 in g3 ha vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1 ; 80 um
xs3_1 in g3 ha vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs3_2 in g3 ha vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs3_3 in g3 ha vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs3_4 in g3 ha vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs3_5 in g3 ha vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs3_6 in g3 ha vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs3_7 in g3 ha vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs4_0 out g4 hb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs4_1 out g4 hb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs4_2 out g4 hb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs4_3 out g4 hb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs4_4 out g4 hb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs4_5 out g4 hb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs4_6 out g4 hb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs4_7 out g4 hb vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xr3 cb g3 vss rhigh w=0.5u l=5u
xr4 cb g4 vss rhigh w=0.5u l=5u

* low-pass shunt capacitors
* every main capacitor is the same 7.25 um unit (80 fF), so that both arms draw as one interleaved array
xcl1_0 lm1 vss cap_cmim w=7.25u l=7.25u ; two units
xcl1_1 lm1 vss cap_cmim w=7.25u l=7.25u
xcl2_0 lm2 vss cap_cmim w=7.25u l=7.25u ; one unit, the trim completes it
xcl3_0 lm3 vss cap_cmim w=7.25u l=7.25u
xcl3_1 lm3 vss cap_cmim w=7.25u l=7.25u

* high-pass series capacitors
* bottom plates face the shunt nodes hm1, hm2 and hm3, away from the switches
xch1_0 ha hm1 cap_cmim w=7.25u l=7.25u ; 20 units (1.6 pF), 1.6 times the ideal, so that the arms on hm1 and hm3 take up the port capacitance
xch1_1 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_2 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_3 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_4 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_5 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_6 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_7 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_8 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_9 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_10 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_11 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_12 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_13 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_14 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_15 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_16 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_17 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_18 ha hm1 cap_cmim w=7.25u l=7.25u
xch1_19 ha hm1 cap_cmim w=7.25u l=7.25u
xch2_0 hm2 hm1 cap_cmim w=7.25u l=7.25u ; 10 units, refitted on the drawn core, whose wiring adds about 20 fF across each
xch2_1 hm2 hm1 cap_cmim w=7.25u l=7.25u
xch2_2 hm2 hm1 cap_cmim w=7.25u l=7.25u
xch2_3 hm2 hm1 cap_cmim w=7.25u l=7.25u
xch2_4 hm2 hm1 cap_cmim w=7.25u l=7.25u
xch2_5 hm1 hm2 cap_cmim w=7.25u l=7.25u
xch2_6 hm1 hm2 cap_cmim w=7.25u l=7.25u
xch2_7 hm1 hm2 cap_cmim w=7.25u l=7.25u
xch2_8 hm1 hm2 cap_cmim w=7.25u l=7.25u
xch2_9 hm1 hm2 cap_cmim w=7.25u l=7.25u
xch3_0 hm2 hm3 cap_cmim w=7.25u l=7.25u
xch3_1 hm2 hm3 cap_cmim w=7.25u l=7.25u
xch3_2 hm2 hm3 cap_cmim w=7.25u l=7.25u
xch3_3 hm2 hm3 cap_cmim w=7.25u l=7.25u
xch3_4 hm2 hm3 cap_cmim w=7.25u l=7.25u
xch3_5 hm3 hm2 cap_cmim w=7.25u l=7.25u
xch3_6 hm3 hm2 cap_cmim w=7.25u l=7.25u
xch3_7 hm3 hm2 cap_cmim w=7.25u l=7.25u
xch3_8 hm3 hm2 cap_cmim w=7.25u l=7.25u
xch3_9 hm3 hm2 cap_cmim w=7.25u l=7.25u
xch4_0 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_1 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_2 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_3 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_4 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_5 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_6 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_7 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_8 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_9 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_10 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_11 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_12 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_13 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_14 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_15 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_16 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_17 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_18 hb hm3 cap_cmim w=7.25u l=7.25u
xch4_19 hb hm3 cap_cmim w=7.25u l=7.25u

* trim, weight 1
xct0 plate0 lm2 cap_cmim w=4u l=4u ; 24.6 fF, about 1.8 degrees a code
xs5_0 plate0 g5 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1 ; holds the unit q near 6 at ss_hot
xr5 trim_0 g5 vss rhigh w=0.5u l=5u
xr6 plate0 vss vss rhigh w=0.5u l=10u

* trim, weight 2
xct1_0 plate1 lm2 cap_cmim w=4u l=4u
xct1_1 plate1 lm2 cap_cmim w=4u l=4u
xs6_0 plate1 g6 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xs6_1 plate1 g6 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
xr7 trim_1 g6 vss rhigh w=0.5u l=5u
xr8 plate1 vss vss rhigh w=0.5u l=10u

* dc returns
xr9 in vss vss rhigh w=0.5u l=10u
xr10 out vss vss rhigh w=0.5u l=10u
xr11 lm2 vss vss rhigh w=0.5u l=10u
xr12 ha vss vss rhigh w=0.5u l=10u
xr13 hb vss vss rhigh w=0.5u l=10u
.ends
