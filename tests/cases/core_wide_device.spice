.subckt core_wide_device in out c trim vss
* switch
xq1 in g1 out vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1   ; comment
xr1 g1 c vss rhigh w=0.5u l=5u
xc1 out t
+ cap_cmim w=5u l=5u
xq2 t g2 vss vss sg13_lv_nmos w=2u l=0.13u rfmode=1
xr2 g2 trim vss rhigh w=0.5u l=5u
.ends
