nisku input 1 dB compression, reference state, 12 GHz
.include benches/chain_pins.spice

* available power from a 50 ohm source, stepped up every 3 ns and every 6 ns past 14 dBm,
* where the gate networks take longer to settle
vlevel level 0 pwl(0 -10 3n -10 3.02n 0 6n 0 6.02n 4 9n 4 9.02n 6 12n 6 12.02n 8 15n 8
+ 15.02n 10 18n 10 18.02n 12 21n 12 21.02n 14 24n 14 24.02n 16 30n 16 30.02n 18 36n 18 36.02n 20 42n 20)
bsignal source 0 v = sqrt(0.4*pow(10, v(level)/10)) * sin(2*pi*12e9*time)
rsource source rfin 50
rload rfout 0 50

* gear at reltol 1e-4 took three times the cpu for 0.003 dB
.options method=trap reltol=1e-3
.tran 1p 42n 0 1p

.control
set wr_singlescale
set wr_vecnames
run
wrdata p1db.txt v(rfout) v(level)
.endc
.end
