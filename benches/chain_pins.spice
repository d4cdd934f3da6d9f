.include spice/inductor.spice
.include spice/line.spice
.include spice/bit180.spice
.include spice/bit90.spice
.include spice/bit45.spice
.include spice/bit22.spice
.include spice/bit11.spice
.include spice/nisku.spice
.include spice/default_codes.spice

* drawn cores extracted by signoff, so their schematic wire loads stay out
.param schematic_cores=0

* state and trim code, altered by the benches
.param b180=0 b90=0 b45=0 b22=0 b11=0
.param t180={code180} t90={code90} t45={code45} t22={code22} t11={code11}

vsupply vdd 0 {vdd}

* phase pins through 1 kohm
vp180 drive180 0 {vdd*b180}
rp180 drive180 phase180 1k
vp90 drive90 0 {vdd*b90}
rp90 drive90 phase90 1k
vp45 drive45 0 {vdd*b45}
rp45 drive45 phase45 1k
vp22 drive22 0 {vdd*b22}
rp22 drive22 phase22 1k
vp11 drive11 0 {vdd*b11}
rp11 drive11 phase11 1k

* trim pins through 1 kohm
vt180_1 drive180_1 0 {vdd*floor(t180/2)}
rt180_1 drive180_1 trim180_1 1k
vt180_0 drive180_0 0 {vdd*(t180-2*floor(t180/2))}
rt180_0 drive180_0 trim180_0 1k
vt90_1 drive90_1 0 {vdd*floor(t90/2)}
rt90_1 drive90_1 trim90_1 1k
vt90_0 drive90_0 0 {vdd*(t90-2*floor(t90/2))}
rt90_0 drive90_0 trim90_0 1k
vt45_1 drive45_1 0 {vdd*floor(t45/2)}
rt45_1 drive45_1 trim45_1 1k
vt45_0 drive45_0 0 {vdd*(t45-2*floor(t45/2))}
rt45_0 drive45_0 trim45_0 1k
vt22_1 drive22_1 0 {vdd*floor(t22/2)}
rt22_1 drive22_1 trim22_1 1k
vt22_0 drive22_0 0 {vdd*(t22-2*floor(t22/2))}
rt22_0 drive22_0 trim22_0 1k
vt11_1 drive11_1 0 {vdd*floor(t11/2)}
rt11_1 drive11_1 trim11_1 1k
vt11_0 drive11_0 0 {vdd*(t11-2*floor(t11/2))}
rt11_0 drive11_0 trim11_0 1k

xdut rfin rfout phase180 phase90 phase45 phase22 phase11
+ trim180_1 trim180_0 trim90_1 trim90_0 trim45_1 trim45_0 trim22_1 trim22_0 trim11_1 trim11_0 vdd 0 nisku
+ schematic_cores={schematic_cores}
