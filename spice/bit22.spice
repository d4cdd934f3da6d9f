.subckt bit22 in out phase trim_1 trim_0 vdd vss wire=1
xcore core_in core_out t m c cb trim_1 trim_0 vss bit22_core
xdriver phase c cb vdd vss driver

* port sections
* q1 and its wiring put about 31 fF on core_in and on core_out, and each inductor makes a low-pass section of it
xport_in in core_in inductor l=95p  ; 95 pH keeps the end codes of the extracted core above 23 dB
xport_out core_out out inductor l=95p

* t section and shunt arm
* l1 is 6 % above z0 tan(phi/2)/w0 (131.9 pH), because ron of q1 across the t makes the reference state lag
* and the off capacitance of q1 with its wiring bridges the t in the delayed state.
xl1in core_in t inductor l=139.5p
xl1out t core_out inductor l=139.5p
xl2 m vss inductor l=1.3n  ; resonates with the 135 fF on m at 12 GHz, so the arm is open in the reference state

* wire loads of the drawn core, taken from its extraction
* the benches set wire=0 where the extracted core itself is simulated
cwq1 core_in core_out {wire*18.8f}  ; along the interleaved fingers of q1
cwm m vss {wire*22.9f}  ; 20.8 fF, and 2.1 fF to the gate wires of q2 and q3, which sit near vss at 12 GHz
cwarm t m {wire*8.4f}
cwt t vss {wire*4.35f}
cwin core_in vss {wire*2.65f}
cwout core_out vss {wire*2.53f}
.ends
