nisku bits alone between 50 ohm ports, 12 GHz, every trim code
.include spice/inductor.spice
.include spice/line.spice
.include spice/bit180.spice
.include spice/bit90.spice
.include spice/bit45.spice
.include spice/bit22.spice
.include spice/bit11.spice

* drawn cores extracted by signoff, so their schematic wire loads stay out
.param schematic_cores=0

.param state=0 code=0
vsupply vdd 0 {vdd}
vphase drive 0 {vdd*state}
rphase drive phase 1k
vtrim_1 drive_1 0 {vdd*floor(code/2)}
rtrim_1 drive_1 trim_1 1k
vtrim_0 drive_0 0 {vdd*(code-2*floor(code/2))}
rtrim_0 drive_0 trim_0 1k

xbit180 in180 out180 phase trim_1 trim_0 vdd 0 bit180 wire={schematic_cores}
vport9 in180 0 dc 0 ac 1 portnum 9 z0 50
vport10 out180 0 dc 0 ac 0 portnum 10 z0 50

xbit90 in90 out90 phase trim_1 trim_0 vdd 0 bit90 wire={schematic_cores}
vport1 in90 0 dc 0 ac 1 portnum 1 z0 50
vport2 out90 0 dc 0 ac 0 portnum 2 z0 50

xbit45 in45 out45 phase trim_1 trim_0 vdd 0 bit45 wire={schematic_cores}
vport3 in45 0 dc 0 ac 1 portnum 3 z0 50
vport4 out45 0 dc 0 ac 0 portnum 4 z0 50

xbit22 in22 out22 phase trim_1 trim_0 vdd 0 bit22 wire={schematic_cores}
vport7 in22 0 dc 0 ac 1 portnum 7 z0 50
vport8 out22 0 dc 0 ac 0 portnum 8 z0 50

xbit11 in11 out11 phase trim_1 trim_0 vdd 0 bit11 wire={schematic_cores}
vport5 in11 0 dc 0 ac 1 portnum 5 z0 50
vport6 out11 0 dc 0 ac 0 portnum 6 z0 50

.sp lin 1 12e9 12e9

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3
  alterparam code=$code
  foreach state 0 1
    alterparam state=$state
    reset
    run
    set name = bit180_{$code}_{$state}.txt
    wrdata $name s_9_9 s_10_9 s_9_10 s_10_10
    set name = bit90_{$code}_{$state}.txt
    wrdata $name s_1_1 s_2_1 s_1_2 s_2_2
    set name = bit45_{$code}_{$state}.txt
    wrdata $name s_3_3 s_4_3 s_3_4 s_4_4
    set name = bit22_{$code}_{$state}.txt
    wrdata $name s_7_7 s_8_7 s_7_8 s_8_8
    set name = bit11_{$code}_{$state}.txt
    wrdata $name s_5_5 s_6_5 s_5_6 s_6_6
    destroy
  end
end
.endc
.end
