.subckt bit45 in out phase trim_1 trim_0 vdd vss wire=1
xcore core_in core_out t m c cb trim_1 trim_0 vss bit45_core
xdriver phase c cb vdd vss driver

* port sections
* 61 pH, below the 85 pH that makes a 50 ohm section of q1's 34 fF, because with the larger arm 100 pH or
* more took the return loss below 23 dB at the end codes
xport_in in core_in inductor l=61p
xport_out core_out out inductor l=61p

* t section and shunt arm
xl1in core_in t inductor l=266.3p  ; 3 % below z0 tan(phi/2)/w0, since q1's off capacitance lengthens the t
xl1out t core_out inductor l=266.3p
xl2 m vss inductor l=0.617n  ; resonates with the 285 fF on m at 12 GHz, so the arm is open in the reference state

* wire loads of the drawn core, taken from its extraction
* the benches set wire=0 where the extracted core itself is simulated
cwire_m m vss {wire*42f}  ; mostly drain to source along the fingers of q3
cwire_q1 core_in core_out {wire*17f}
cwire_arm t m {wire*17f}  ; the t strips of the taller array over the plate on m
cwire_t t vss {wire*4.8f}
cwire_in core_in vss {wire*2.8f}
cwire_out core_out vss {wire*2.3f}
.ends
