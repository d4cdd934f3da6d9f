.subckt bit180 in out phase trim_1 trim_0 vdd vss wire=1
xcore in out la lm1 lm2 lm3 lb ha hm1 hm2 hm3 hb c cb trim_1 trim_0 vss bit180_core
xdriver phase c cb vdd vss driver

* low-pass ladder, three t sections
* both ladders are fitted with the switches for a flat step at the three cmim corners, so they depart
* from ideal 30 degree sections at 11.6 GHz (184 and 368 pH with 137 fF, 1.02 pF and 510 fF with 1.37 nH)
xl1 la lm1 inductor l=0.366n
xl2 lm1 lm2 inductor l=0.271n
xl3 lm2 lm3 inductor l=0.271n
xl4 lm3 lb inductor l=0.366n

* high-pass ladder shunt arms
xl5 hm1 vss inductor l=0.703n
xl6 hm2 vss inductor l=4.54n ; nearly open, because the outer arms at half the ideal already carry the shunt susceptance
xl7 hm3 vss inductor l=0.703n

* estimated wire loads
cw_in in vss {wire*3f}
cw_out out vss {wire*3f}
cw_la la vss {wire*3f}
cw_lb lb vss {wire*3f}
cw_ha ha vss {wire*3f}
cw_hb hb vss {wire*3f}
cw_lm1 lm1 vss {wire*3f}
cw_lm2 lm2 vss {wire*4.5f} ; with 2 percent of the trim capacitors
cw_lm3 lm3 vss {wire*3f}
cw_hm1 hm1 vss {wire*44.6f} ; with 2 percent of the 26 units whose bottom plates are here
cw_hm2 hm2 vss {wire*19f}
cw_hm3 hm3 vss {wire*44.6f}
.ends
