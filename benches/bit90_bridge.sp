nisku bit90 delayed state, 9 to 18 GHz, off resonator path against r tied to ground and q5 held off
.include spice/inductor.spice
.include spice/line.spice
.include spice/bit90.spice
.include spice/default_codes.spice

* drawn cores extracted by signoff, so their schematic wire loads stay out
.param schematic_cores=0

vsupply vdd 0 {vdd}
vphase drive 0 {vdd}
rphase drive phase 1k
vtrim_1 drive_1 0 {vdd*floor(code90/2)}
rtrim_1 drive_1 trim_1 1k
vtrim_0 drive_0 0 {vdd*(code90-2*floor(code90/2))}
rtrim_0 drive_0 trim_0 1k

* as built
xbuilt in1 out1 phase trim_1 trim_0 vdd 0 bit90 wire={schematic_cores}
vport1 in1 0 dc 0 ac 1 portnum 1 z0 50
vport2 out1 0 dc 0 ac 0 portnum 2 z0 50

* resonator node tied to ground, which keeps the switch loading and removes any bridge
xtied in2 out2 phase trim_1 trim_0 vdd 0 bit90 wire={schematic_cores}
rtie xtied.r 0 1m
vport3 in2 0 dc 0 ac 1 portnum 3 z0 50
vport4 out2 0 dc 0 ac 0 portnum 4 z0 50

* shunt switch q5 held off, the case the shunt switch exists for
xnoshunt in3 out3 phase trim_1 trim_0 vdd 0 bit90 wire={schematic_cores}
vhold xnoshunt.xcore.g5 0 0
vport5 in3 0 dc 0 ac 1 portnum 5 z0 50
vport6 out3 0 dc 0 ac 0 portnum 6 z0 50

.sp lin 181 9e9 18e9

.control
set wr_singlescale
set wr_vecnames
run
wrdata bridge_built.txt s_1_1 s_2_1 s_1_2 s_2_2
wrdata bridge_tied.txt s_3_3 s_4_3 s_3_4 s_4_4
wrdata bridge_noshunt.txt s_5_5 s_6_5 s_5_6 s_6_6
.endc
.end
