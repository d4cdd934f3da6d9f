.subckt bit45 in out phase trim_1 trim_0 vdd vss wire=1
xcore in out t m c cb trim_1 trim_0 vss bit45_core
xdriver phase c cb vdd vss driver

* t section and shunt arm
xl1in in t inductor l=250p
xl1out t out inductor l=250p
* l2 is set so that the arm resonates above 12 GHz. The arm is then slightly inductive in the reference
* state and cancels the junction capacitance of q1 at the ports.
xl2 m vss inductor l=1.086n

* estimated wire loads
cwin in vss {wire*3f}
cwout out vss {wire*3f}
cwt t vss {wire*3f}
cwm m vss {wire*5.40f}  ; with 2 % of the cmim bottom plates on m
.ends
