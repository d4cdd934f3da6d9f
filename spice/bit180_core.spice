.subckt bit180_core in out la lm lb hm c cb trim_1 trim_0 vss

* low-pass arm switches
xs1 in g1 la vss sg13_lv_nmos w=80u l=0.13u ng=16 rfmode=1 ; about 8 ohm on, junctions absorbed by the low-pass t
xs2 out g2 lb vss sg13_lv_nmos w=80u l=0.13u ng=16 rfmode=1
xr1 c g1 vss rhigh w=0.5u l=5u
xr2 c g2 vss rhigh w=0.5u l=5u

* high-pass arm switches
xs3 in g3 ha vss sg13_lv_nmos w=65u l=0.13u ng=13 rfmode=1 ; narrower, its off capacitance loads the ports in the delayed state
xs4 out g4 hb vss sg13_lv_nmos w=65u l=0.13u ng=13 rfmode=1
xr3 cb g3 vss rhigh w=0.5u l=5u
xr4 cb g4 vss rhigh w=0.5u l=5u

* high-pass series capacitors
xc1 ha hm cap_cmim w=16.78u l=16.78u ; 425 fF, lowered reactance offsets the junctions at ha and hb
xc2 hb hm cap_cmim w=16.78u l=16.78u

* low-pass shunt capacitor
xc3 lm vss cap_cmim w=13.66u l=13.66u ; 282 fF, trim unit 1 completes it at the default code

* trim units
xc4 t0 lm cap_cmim w=2.26u l=2.26u ; 8 fF moves the step by about 1 degree
xs5 t0 g5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1
xr5 trim_0 g5 vss rhigh w=0.5u l=5u
xr6 t0 vss vss rhigh w=0.5u l=10u
xc5 t1 lm cap_cmim w=3.21u l=3.21u
xs6 t1 g6 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 rfmode=1
xr7 trim_1 g6 vss rhigh w=0.5u l=5u
xr8 t1 vss vss rhigh w=0.5u l=10u

* dc returns
xr9 in vss vss rhigh w=0.5u l=10u
xr10 out vss vss rhigh w=0.5u l=10u
xr11 lm vss vss rhigh w=0.5u l=10u
xr12 ha vss vss rhigh w=0.5u l=10u
xr13 hb vss vss rhigh w=0.5u l=10u
.ends
