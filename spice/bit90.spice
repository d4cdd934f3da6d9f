.subckt bit90 in out phase trim_1 trim_0 vdd vss wire=1
xcore core_in core_out r line_in line_out c cb trim_1 trim_0 vss bit90_core
xdriver phase c cb vdd vss driver

* port sections
* with about 50 fF of switch junction at core_in and core_out each inductor forms a
* low-pass section near 50 ohm
xport_in in core_in inductor l=130p
xport_out core_out out inductor l=130p

* resonator stub
* the broadband condition taken at Zp = 32.5 ohm (57.69 degrees, 258 fF) rather than at Zp = Z0
* (36.6 degrees, 357 fF), so that the switch junctions and wiring at r supply most of the capacitance.
* they track the junctions at the line ends over the corners, which holds the corner spread near 1.2 degrees
xstub1 r stub_1 vss line z0=32.5 deg=19.23
xstub2 stub_1 stub_2 vss line z0=32.5 deg=19.23
xstub3 stub_2 vss vss line z0=32.5 deg=19.23

* delay line
* 74.4 degrees, because the switch junctions at its ends make up the rest of the quarter wave
xline1 line_in line_1 vss line z0=51 deg=12.4
xline2 line_1 line_2 vss line z0=51 deg=12.4
xline3 line_2 line_3 vss line z0=51 deg=12.4
xline4 line_3 line_4 vss line z0=51 deg=12.4
xline5 line_4 line_5 vss line z0=51 deg=12.4
xline6 line_5 line_out vss line z0=51 deg=12.4

* wire loads of the drawn core, taken from its extraction
* the benches set wire=0 where the extracted core itself is simulated
cwire_r r vss {wire*30f}
cwire_q1 core_in r {wire*16f}
cwire_q2 core_out r {wire*16f}
cwire_q3 core_in line_in {wire*20f}
cwire_q4 core_out line_out {wire*20f}
cwire_line_in line_in vss {wire*4.3f}
cwire_line_out line_out vss {wire*4.3f}
cwire_in core_in vss {wire*1.2f}
cwire_out core_out vss {wire*1.2f}
.ends
