.subckt bit180 in out phase trim_1 trim_0 vdd vss wire=1
xcore in out la lm1 lm2 lm3 lb ha hm1 hm2 hm3 hb c cb trim_1 trim_0 vss bit180_core
xdriver phase c cb vdd vss driver

* low-pass ladder, three t sections
* both ladders are fitted with the switches and the drawn core's wiring for a flat step at the three
* cmim corners, so they depart from ideal 30 degree sections at 11.6 GHz (184 and 368 pH with 137 fF,
* 1.02 pF and 510 fF with 1.37 nH)
xl1 la lm1 inductor l=0.341n
xl2 lm1 lm2 inductor l=0.273n
xl3 lm2 lm3 inductor l=0.273n
xl4 lm3 lb inductor l=0.341n

* high-pass ladder shunt arms
xl5 hm1 vss inductor l=0.733n
xl6 hm2 vss inductor l=4.65n ; nearly open, because the outer arms at half the ideal already carry the shunt susceptance
xl7 hm3 vss inductor l=0.733n

* wire loads of the drawn core, taken from its extraction
* the benches set wire=0 where the extracted core itself is simulated
cwire_hm1 hm1 vss {wire*29f}  ; metal5 plate of the 25 units on hm1
cwire_hm2 hm2 vss {wire*17.2f}
cwire_hm3 hm3 vss {wire*27.1f}
cwire_c1 ha hm1 {wire*24.2f}  ; top plates and tracks over the shared bottom plate
cwire_c4 hb hm3 {wire*24.6f}
cwire_c2 hm1 hm2 {wire*20.4f}
cwire_c3 hm2 hm3 {wire*20.9f}
cwire_ha_hm2 ha hm2 {wire*21.7f}  ; ha and hm2 tracks side by side in the outer columns
cwire_hb_hm2 hb hm2 {wire*21.7f}
cwire_hm1_hm3 hm1 hm3 {wire*4f}
cwire_ha_lm1 ha lm1 {wire*12.9f}  ; lm1 tracks beside ha tracks up to the bar
cwire_hb_lm3 hb lm3 {wire*12.9f}
cwire_lm2_hm1 lm2 hm1 {wire*3.5f}
cwire_s1 in la {wire*14.5f}  ; along the fingers of each series switch
cwire_s2 out lb {wire*14.5f}
cwire_s3 in ha {wire*14.7f}
cwire_s4 out hb {wire*14.7f}
cwire_ha ha vss {wire*8.4f}
cwire_hb hb vss {wire*8.4f}
cwire_lm1 lm1 vss {wire*6f}
cwire_lm2 lm2 vss {wire*7.3f}
cwire_lm3 lm3 vss {wire*6f}
cwire_la la vss {wire*2.1f}
cwire_lb lb vss {wire*2.1f}
cwire_in in vss {wire*1.6f}
cwire_out out vss {wire*1.6f}
.ends
