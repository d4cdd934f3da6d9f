.subckt level_good in out phase trim vdd vss wire=1
xcore in mid c trim vss leaf_good
vcontrol c 0 1.2
xl1 mid out inductor l=250p
cwire_mid mid vss {wire*3f}
.ends
