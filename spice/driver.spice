.subckt driver phase c cb vdd vss
* two inverters, only gate leakage and rhigh gate networks to drive
* 1 um is the narrowest nmos whose gate and drain vias keep their metal2 space in the layout
xn1 cb phase vss vss sg13_lv_nmos w=1u l=0.13u
xp1 cb phase vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 c cb vss vss sg13_lv_nmos w=1u l=0.13u
xp2 c cb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
