nisku static supply current, all bits reference then all delayed
.include benches/chain_pins.spice

rload1 rfin 0 50
rload2 rfout 0 50

.options method=gear reltol=1e-4
.tran 0.1n 60n

.control
* a failed operating point turns silently into a transient one, so current is read late in a transient
alterparam b180=0
alterparam b90=0
alterparam b45=0
alterparam b22=0
alterparam b11=0
reset
run
meas tran idd_reference avg i(vsupply) from=50n to=60n
let reference_ua = -1e6*idd_reference
set reference_ua = "$&reference_ua"
alterparam b180=1
alterparam b90=1
alterparam b45=1
alterparam b22=1
alterparam b11=1
reset
run
meas tran idd_delayed avg i(vsupply) from=50n to=60n
let delayed_ua = -1e6*idd_delayed
let reference_ua = $reference_ua
let worst_ua = reference_ua
if delayed_ua > reference_ua
  let worst_ua = delayed_ua
end
echo "idd_reference_ua = $&reference_ua"
echo "idd_delayed_ua = $&delayed_ua"
echo "idd_ua = $&worst_ua"
.endc
.end
