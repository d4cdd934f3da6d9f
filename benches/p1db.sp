nisku input 1 dB compression at 12 GHz, one state (reference by default)
.include benches/chain_pins.spice

* state 0 to 31, set with --at state=N
.param state=0
.param b180={floor(state/16)} b90={floor(state/8)-2*floor(state/16)} b45={floor(state/4)-2*floor(state/8)}
.param b22={floor(state/2)-2*floor(state/4)} b11={state-2*floor(state/2)}

* available power from a 50 ohm source, held 6 ns at 9 and 12 dBm and 7 ns at 15 dBm, because the
* gate networks and the off delay line settle with a time constant near 2 ns
* vsmall carries the unit source of the small-signal run and is a short in the transient
vlevel level 0 pwl(0 9 6n 9 6.02n 12 12n 12 12.02n 15 19n 15)
bsignal tone 0 v = sqrt(0.4*pow(10, v(level)/10)) * sin(2*pi*12e9*time)
vsmall source tone dc 0 ac 1
rsource source rfin 50
rload rfout 0 50

* gear at reltol 1e-4 took three times the cpu of trap at 1e-3 for 0.003 dB
* klu gives the same time points as the default solver for 40 percent less cpu
.options method=trap reltol=1e-3 klu
.save v(rfout) v(level)

.control
set wr_singlescale
set wr_vecnames

* small-signal gain from an ac run, so that no transient time goes to a small-signal level
ac lin 1 12e9 12e9
wrdata p1db_ac.txt v(rfout)
let small = db(2*v(rfout))

* pause at the end of the 12 dBm hold, and go on to 15 dBm only while the gain there is less than
* 1 dB below the small-signal gain, because levels past the first compressed one are not judged
* the measures print to /dev/null, or signoff would take the two integrals for figures
stop when time > 12e-9
tran 1p 19n 0 1p
let cos_out = v(rfout)*cos(2*pi*12e9*time)
let sin_out = v(rfout)*sin(2*pi*12e9*time)
meas tran top_cos integ cos_out from=11e-9 to=12e-9 > /dev/null
meas tran top_sin integ sin_out from=11e-9 to=12e-9 > /dev/null
let top = db(2*sqrt(top_cos^2 + top_sin^2)/1e-9) - 10*log10(100*1e-3*10^(12/10))
* ac1 names the plot of the small-signal run, because the transient is the current plot
if top > ac1.small - 1
  delete all
  resume
end

wrdata p1db.txt v(rfout) v(level)
.endc
.end
