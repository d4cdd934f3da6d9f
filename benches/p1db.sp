nisku input 1 dB compression, reference state, 12 GHz
.include benches/chain_pins.spice

* available power from a 50 ohm source, held 3 ns at the small-signal level and 6 ns at each level
* after it, because the gate networks and the off delay line settle with a time constant near 2 ns
vlevel level 0 pwl(0 -10 3n -10 3.02n 9 9n 9 9.02n 12 15n 12 15.02n 15 21n 15)
bsignal source 0 v = sqrt(0.4*pow(10, v(level)/10)) * sin(2*pi*12e9*time)
rsource source rfin 50
rload rfout 0 50

* gear at reltol 1e-4 took three times the cpu of trap at 1e-3 for 0.003 dB
.options method=trap reltol=1e-3
.save v(rfout) v(level)
.tran 1p 21n 0 1p

.control
set wr_singlescale
set wr_vecnames
run
wrdata p1db.txt v(rfout) v(level)
.endc
.end
