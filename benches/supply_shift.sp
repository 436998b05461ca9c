* Centre-frequency shift over the supply range, high range
.include ../cells/bandpass.spice
.include fixture.inc
IIN VMID IN dc 0 ac 1

.control
* CORNER SUPPLY
ac dec 400 10e3 160e3
let gain = mag(i(vout))
let slope = deriv(gain)
meas ac f0 when slope=0 fall=1
let f0_khz = f0/1000
set f0_corner = $&f0
print f0_khz

* SUPPLY ENDS
* The logic levels follow vdd through their parameter expressions.
foreach supply 1.62 1.98
  alterparam vdd=$supply
  reset
  ac dec 400 10e3 160e3
  let gain = mag(i(vout))
  let slope = deriv(gain)
  meas ac f0 when slope=0 fall=1
  let f0_khz = f0/1000
  if $supply lt 1.8
    echo f0_1v62_khz = $&f0_khz
    set f0_low = $&f0
  else
    echo f0_1v98_khz = $&f0_khz
    set f0_high = $&f0
  end
end

let shift_pct = 100*abs($f0_high - $f0_low)/$f0_corner
print shift_pct
.endc
.end
