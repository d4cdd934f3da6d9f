.subckt bit11 in out phase trim_1 trim_0 vdd vss wire=1
xcore core_in core_out t m c cb trim_1 trim_0 vss bit11_core
xdriver phase c cb vdd vss driver

* port sections
* q1 and its wiring put about 31 fF on core_in and on core_out, and each inductor makes a low-pass section of it
xport_in in core_in inductor l=85p
xport_out core_out out inductor l=85p

* t section and shunt arm
* l1 and c2 are 17 and 16 % above z0 tan(phi/2)/w0 (65.3 pH) and sin(phi)/(w0 z0) (51.7 fF). ron of q1 is
* comparable with 2 w0 l1 (9.9 ohm), so the reference state lags by about 2 degrees and the formula cell
* steps only 9.2 degrees. Raising both keeps the delayed t near 50 ohm.
xl1in core_in t inductor l=76.4p
xl1out t core_out inductor l=76.4p
xl2 m vss inductor l=2.879n  ; 1/(w0^2 c3), so the arm is open at 12 GHz in the reference state

* estimated wire loads
cwin core_in vss {wire*3f}
cwout core_out vss {wire*3f}
cwt t vss {wire*3f}
cwm m vss {wire*5.3f}  ; with 2 % of the cmim bottom plates on m and the feed of the arm capacitor
.ends
