.subckt bit11 in out phase trim_1 trim_0 vdd vss wire=1
xcore core_in core_out t m c cb trim_1 trim_0 vss bit11_core
xdriver phase c cb vdd vss driver

* port sections
* q1 and its wiring put about 25 fF on core_in and on core_out, and each inductor makes a low-pass section of it
xport_in in core_in inductor l=89.7p
xport_out core_out out inductor l=89.7p

* t section and shunt arm
* l1 is 25 % above z0 tan(phi/2)/w0 (65.3 pH). ron of q1 is comparable with 2 w0 l1, so the reference
* state lags by about 2 degrees and the formula cell steps short.
xl1in core_in t inductor l=81.5p
xl1out t core_out inductor l=81.5p
xl2 m vss inductor l=2.7n  ; resonates with the 65 fF on m at 12 GHz, so the arm is open in the reference state

* wire loads of the drawn core, taken from its extraction
* the benches set wire=0 where the extracted core itself is simulated
cwire_m m vss {wire*15f}  ; 13.1 fF of wiring and about 2 fF more through the gate of q3 and the trim plates
cwire_q1 core_in core_out {wire*15.3f}  ; along the interleaved fingers of q1
cwire_arm t m {wire*4.5f}
cwire_t t vss {wire*7.7f}  ; the t strap down the edge of the array to q2 and the trim switches
cwire_in core_in vss {wire*2.5f}
cwire_out core_out vss {wire*2.5f}
.ends
