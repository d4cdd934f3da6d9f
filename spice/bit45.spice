.subckt bit45 in out phase trim_1 trim_0 vdd vss wire=1
xcore core_in core_out t m c cb trim_1 trim_0 vss bit45_core
xdriver phase c cb vdd vss driver

* port sections
* q1 and its wiring put about 34 fF on core_in and on core_out, and each inductor makes a low-pass section of it
xport_in in core_in inductor l=90p
xport_out core_out out inductor l=90p

* t section and shunt arm
xl1in core_in t inductor l=274.7p  ; z0 tan(phi/2)/w0
xl1out t core_out inductor l=274.7p
xl2 m vss inductor l=0.8n  ; 1/(w0^2 c3), so the arm is open at 12 GHz in the reference state

* estimated wire loads
cwin core_in vss {wire*3f}
cwout core_out vss {wire*3f}
cwt t vss {wire*3f}
cwm m vss {wire*7.5f}  ; with 2 % of the sixteen unit bottom plates and the feed of the arm capacitor
.ends
