.subckt line a b vss z0=50 deg=15
* exact pi equivalent of the line at 12 GHz, both in phase and in impedance
.param theta={deg*3.14159265/180}
.param w0={2*3.14159265*12e9}
x1 a b inductor l={z0*sin(theta)/w0}
c1 a vss {tan(theta/2)/(w0*z0)}
c2 b vss {tan(theta/2)/(w0*z0)}
.ends
