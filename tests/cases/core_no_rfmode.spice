.subckt core_no_rfmode in out c trim vss
* switch
xq1 in g1 out vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1   ; comment
xr1 g1 c vss rhigh w=0.5u l=5u
xc1 out t
+ cap_cmim w=5u l=5u
xq2 t g2 vss vss sg13_lv_nmos w=2u l=0.13u
xr2 g2 trim vss rhigh w=0.5u l=5u
.ends
