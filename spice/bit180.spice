.subckt bit180 in out phase trim_1 trim_0 vdd vss wire=1
xcore in out la lm lb hm c cb trim_1 trim_0 vss bit180_core
xdriver phase c cb vdd vss driver

* low-pass t
xl1 la lm inductor l=0.820n
xl2 lm lb inductor l=0.820n

* high-pass t
xl3 hm vss inductor l=0.581n

* estimated wire loads
cw1 in vss {wire*3f}
cw2 out vss {wire*3f}
cw3 la vss {wire*3f}
cw4 lm vss {wire*3.7f} ; with 2 percent of the trim capacitors
cw5 lb vss {wire*3f}
cw6 hm vss {wire*23f} ; with 2 percent of xc1 and xc2
.ends
