nisku driver of the 180 degree bit, c and cb after each edge of phase
.include spice/inductor.spice
.include spice/line.spice
.include spice/bit180.spice
.include spice/default_codes.spice

* drawn cores extracted by signoff, so their schematic wire loads stay out
.param schematic_cores=0

* each level is held 20 ns, ten time constants of the gate networks
vsupply vdd 0 {vdd}
vdrive drive 0 pwl(0 0 1n 0 1.1n {vdd} 21n {vdd} 21.1n 0)
rphase drive phase 1k
vtrim_1 drive_1 0 {vdd*floor(code180/2)}
rtrim_1 drive_1 trim_1 1k
vtrim_0 drive_0 0 {vdd*(code180-2*floor(code180/2))}
rtrim_0 drive_0 trim_0 1k
xbit180 in out phase trim_1 trim_0 vdd 0 bit180 wire={schematic_cores}
rin in 0 50
rout out 0 50

.options method=gear reltol=1e-4
.tran 0.1n 41n

.control
save v(phase) v(vdd) v(xbit180.c) v(xbit180.cb)
run
set wr_singlescale
set wr_vecnames
wrdata driver.txt v(phase) v(vdd) v(xbit180.c) v(xbit180.cb)
.endc
.end
