nisku bits alone between 50 ohm ports, 12 GHz, default trim codes
.include spice/inductor.spice
.include spice/line.spice
.include spice/bit180.spice
.include spice/bit90.spice
.include spice/bit45.spice
.include spice/bit22.spice
.include spice/bit11.spice
.include spice/default_codes.spice

* drawn cores extracted by signoff, so their schematic wire loads stay out
.param schematic_cores=0

.param state=0
vsupply vdd 0 {vdd}

* bit 180
vp180 drive180 0 {vdd*state}
rp180 drive180 phase180 1k
vt180_1 drive180_1 0 {vdd*floor(code180/2)}
rt180_1 drive180_1 trim180_1 1k
vt180_0 drive180_0 0 {vdd*(code180-2*floor(code180/2))}
rt180_0 drive180_0 trim180_0 1k
xbit180 in180 out180 phase180 trim180_1 trim180_0 vdd 0 bit180 wire={schematic_cores}
vport1 in180 0 dc 0 ac 1 portnum 1 z0 50
vport2 out180 0 dc 0 ac 0 portnum 2 z0 50

* bit 90
vp90 drive90 0 {vdd*state}
rp90 drive90 phase90 1k
vt90_1 drive90_1 0 {vdd*floor(code90/2)}
rt90_1 drive90_1 trim90_1 1k
vt90_0 drive90_0 0 {vdd*(code90-2*floor(code90/2))}
rt90_0 drive90_0 trim90_0 1k
xbit90 in90 out90 phase90 trim90_1 trim90_0 vdd 0 bit90 wire={schematic_cores}
vport3 in90 0 dc 0 ac 1 portnum 3 z0 50
vport4 out90 0 dc 0 ac 0 portnum 4 z0 50

* bit 45
vp45 drive45 0 {vdd*state}
rp45 drive45 phase45 1k
vt45_1 drive45_1 0 {vdd*floor(code45/2)}
rt45_1 drive45_1 trim45_1 1k
vt45_0 drive45_0 0 {vdd*(code45-2*floor(code45/2))}
rt45_0 drive45_0 trim45_0 1k
xbit45 in45 out45 phase45 trim45_1 trim45_0 vdd 0 bit45 wire={schematic_cores}
vport5 in45 0 dc 0 ac 1 portnum 5 z0 50
vport6 out45 0 dc 0 ac 0 portnum 6 z0 50

* bit 22
vp22 drive22 0 {vdd*state}
rp22 drive22 phase22 1k
vt22_1 drive22_1 0 {vdd*floor(code22/2)}
rt22_1 drive22_1 trim22_1 1k
vt22_0 drive22_0 0 {vdd*(code22-2*floor(code22/2))}
rt22_0 drive22_0 trim22_0 1k
xbit22 in22 out22 phase22 trim22_1 trim22_0 vdd 0 bit22 wire={schematic_cores}
vport7 in22 0 dc 0 ac 1 portnum 7 z0 50
vport8 out22 0 dc 0 ac 0 portnum 8 z0 50

* bit 11
vp11 drive11 0 {vdd*state}
rp11 drive11 phase11 1k
vt11_1 drive11_1 0 {vdd*floor(code11/2)}
rt11_1 drive11_1 trim11_1 1k
vt11_0 drive11_0 0 {vdd*(code11-2*floor(code11/2))}
rt11_0 drive11_0 trim11_0 1k
xbit11 in11 out11 phase11 trim11_1 trim11_0 vdd 0 bit11 wire={schematic_cores}
vport9 in11 0 dc 0 ac 1 portnum 9 z0 50
vport10 out11 0 dc 0 ac 0 portnum 10 z0 50

.sp lin 1 12e9 12e9

.control
set wr_singlescale
set wr_vecnames
foreach state 0 1
  alterparam state=$state
  reset
  run
  set name = bit180_{$state}.txt
  wrdata $name s_1_1 s_2_1 s_1_2 s_2_2
  set name = bit90_{$state}.txt
  wrdata $name s_3_3 s_4_3 s_3_4 s_4_4
  set name = bit45_{$state}.txt
  wrdata $name s_5_5 s_6_5 s_5_6 s_6_6
  set name = bit22_{$state}.txt
  wrdata $name s_7_7 s_8_7 s_7_8 s_8_8
  set name = bit11_{$state}.txt
  wrdata $name s_9_9 s_10_9 s_9_10 s_10_10
  destroy
end
.endc
.end
