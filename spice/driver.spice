.subckt driver phase c cb vdd vss
* two inverters, only gate leakage and rhigh gate networks to drive
xn1 cb phase vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 cb phase vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 c cb vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 c cb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
