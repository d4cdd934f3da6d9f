.subckt bit90 in out phase trim_1 trim_0 vdd vss wire=1
xcore core_in core_out r line_in line_out c cb trim_1 trim_0 vss bit90_core
xdriver phase c cb vdd vss driver

* port sections
* with the switch capacitance at core_in and core_out each inductor forms a
* low-pass section a little above 50 ohm, which offsets the on-resistance of q1 and q2
xport_in in core_in inductor l=310p
xport_out core_out out inductor l=310p

* resonator stub
* 42 degrees rather than the 36.6 of the ideal condition, with C = Yp cot(theta)/w0 at r
* the port sections and switch loading steepen the reference phase, and the longer stub flattens it again
xstub1 r stub_1 vss line z0=50 deg=14
xstub2 stub_1 stub_2 vss line z0=50 deg=14
xstub3 stub_2 vss vss line z0=50 deg=14

* delay line
* 62 ohm and 75 degrees in all, because the junctions of q3 and q4 at its ends and the
* port sections make up the rest of the 90 degree, 50 ohm delayed path
xline1 line_in line_1 vss line z0=62 deg=12.5
xline2 line_1 line_2 vss line z0=62 deg=12.5
xline3 line_2 line_3 vss line z0=62 deg=12.5
xline4 line_3 line_4 vss line z0=62 deg=12.5
xline5 line_4 line_5 vss line z0=62 deg=12.5
xline6 line_5 line_out vss line z0=62 deg=12.5

* wire loads
cwire_in core_in vss {wire*3f}
cwire_out core_out vss {wire*3f}
cwire_r r vss {wire*3f}
cwire_line_in line_in vss {wire*3f}
cwire_line_out line_out vss {wire*3f}

.ends
