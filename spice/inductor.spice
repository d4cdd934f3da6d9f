.subckt inductor a b l=1n
* q of 15 at 12 GHz, series loss held flat over the band
l1 a m {l}
r1 m b {2*3.14159265*12e9*l/15}
.ends
