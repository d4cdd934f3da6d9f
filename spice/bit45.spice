.subckt bit45 in out phase trim_1 trim_0 vdd vss
xcore in out t m c cb trim_1 trim_0 vss bit45_core
xdriver phase c cb vdd vss driver

* t section and shunt arm
xl1in in t inductor l=260p
xl1out t out inductor l=260p
* l2 keeps the arm inductive in the reference state, where it cancels the junctions of q1 at the ports.
* m carries no capacitor of its own, because a resonant arm narrows the band of the reference match.
xl2 m vss inductor l=1.46n

.ends
