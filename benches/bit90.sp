nisku bit90 between its chain neighbours, 9 to 15 GHz, default trim codes
.include spice/inductor.spice
.include spice/line.spice
.include spice/bit45.spice
.include spice/bit90.spice
.include spice/bit22.spice
.include spice/default_codes.spice

.param b45=0 b90=0 b22=0
vsupply vdd 0 {vdd}

* phase pins through 1 kohm
vp45 drive45 0 {vdd*b45}
rp45 drive45 phase45 1k
vp90 drive90 0 {vdd*b90}
rp90 drive90 phase90 1k
vp22 drive22 0 {vdd*b22}
rp22 drive22 phase22 1k

* trim pins at the default codes
vt45_1 drive45_1 0 {vdd*floor(code45/2)}
rt45_1 drive45_1 trim45_1 1k
vt45_0 drive45_0 0 {vdd*(code45-2*floor(code45/2))}
rt45_0 drive45_0 trim45_0 1k
vt90_1 drive90_1 0 {vdd*floor(code90/2)}
rt90_1 drive90_1 trim90_1 1k
vt90_0 drive90_0 0 {vdd*(code90-2*floor(code90/2))}
rt90_0 drive90_0 trim90_0 1k
vt22_1 drive22_1 0 {vdd*floor(code22/2)}
rt22_1 drive22_1 trim22_1 1k
vt22_0 drive22_0 0 {vdd*(code22-2*floor(code22/2))}
rt22_0 drive22_0 trim22_0 1k

xbit45 rfin node1 phase45 trim45_1 trim45_0 vdd 0 bit45
xbit90 node1 node2 phase90 trim90_1 trim90_0 vdd 0 bit90
xbit22 node2 rfout phase22 trim22_1 trim22_0 vdd 0 bit22

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.sp lin 121 9e9 15e9

.control
set wr_singlescale
set wr_vecnames
* the neighbours' states load the 90 degree bit, so every combination is swept
foreach b45 0 1
  alterparam b45=$b45
  foreach b22 0 1
    alterparam b22=$b22
    foreach b90 0 1
      alterparam b90=$b90
      reset
      run
      set name = bit90_{$b45}{$b22}_{$b90}.txt
      wrdata $name s_1_1 s_2_1 s_1_2 s_2_2
      destroy
    end
  end
end
.endc
.end
