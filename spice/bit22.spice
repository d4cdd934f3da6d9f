.subckt bit22 in out phase trim_1 trim_0 vdd vss wire=1
xcore core_in core_out t m c cb trim_1 trim_0 vss bit22_core
xdriver phase c cb vdd vss driver

* port sections
* q1 and its wiring put about 31 fF on core_in and on core_out, and each inductor makes a low-pass section of it
xport_in in core_in inductor l=100p
xport_out core_out out inductor l=100p

* t section and shunt arm
* l1 is 2 % above z0 tan(phi/2)/w0 (131.9 pH), because ron of q1 across the t makes the reference state lag.
xl1in core_in t inductor l=134.6p
xl1out t core_out inductor l=134.6p
xl2 m vss inductor l=1.199n  ; resonates with the 147 fF on m at 12 GHz, so the arm is open in the reference state

* estimated wire loads
* scaled by device width from the extraction of the drawn 45 degree core, whose interleaved bypass
* fingers put 0.19 fF/um from in to out and whose arm switch 0.25 fF/um on m
cwq1 core_in core_out {wire*18.9f}
cwm m vss {wire*12.5f}
cwarm t m {wire*9.1f}
cwt t vss {wire*4.2f}
cwin core_in vss {wire*2.8f}
cwout core_out vss {wire*2.3f}
.ends
