nisku input 1 dB compression, reference state, 12 GHz
.include benches/chain_pins.spice

* available power pin_dbm from a 50 ohm source
.param pin_dbm=-10
vsignal source 0 sin(0 {sqrt(0.4*pow(10, pin_dbm/10))} 12e9)
rsource source rfin 50
rload rfout 0 50

.options method=gear reltol=1e-4
.tran 1p 2n 0 1p

.control
set wr_singlescale
set wr_vecnames
foreach level -10 -5 0 2 4 6 8 10 12 14 16 18 20
  alterparam pin_dbm=$level
  reset
  run
  set name = p1db_{$level}.txt
  wrdata $name v(rfout)
  destroy
end
.endc
.end
