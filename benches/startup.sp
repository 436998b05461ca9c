* Power-up settling, high range
.include ../cells/bandpass.spice

* VDD and the logic pins ramp from 0 V together.
.include fixture.inc
.param vdd_start=0 logic_edge=10u en_start=0

* Trapezoidal integration leaves an undamped ripple on the supply current after the step at
* t = 0, which fills the 2% band; gear damps it.
.option method=gear

.control
save v(xdut.xgyrator.a) v(in) vdd#branch vout#branch
tran 0.5u 3m 0 0.5u uic
wrdata startup.txt v(xdut.xgyrator.a) v(in) i(vdd)

* SETTLING
* Final values are the averages over the last 100 us; the bands are 2 mV and 2% of the current.
let idd = -i(vdd)
meas tran a_final avg v(xdut.xgyrator.a) from=2.9m to=3m
meas tran in_final avg v(in) from=2.9m to=3m
meas tran idd_final avg idd from=2.9m to=3m
let a_error = abs(v(xdut.xgyrator.a) - a_final)/2m
let in_error = abs(v(in) - in_final)/2m
let idd_error = abs(idd - idd_final)/(0.02*idd_final)
meas tran a_settle when a_error=1 fall=last
meas tran in_settle when in_error=1 fall=last
meas tran idd_settle when idd_error=1 fall=last
let settle_us = 1e6*max(max(a_settle, in_settle), idd_settle)
print settle_us

* OUTPUT DURING POWER-UP
* Not a row. The largest output current after the ramp, and when it last leaves a 1 nA band.
let out = i(vout)
meas tran out_final avg out from=2.9m to=3m
let out_dev = abs(out - out_final)
meas tran out_peak max out_dev from=10u to=3m
meas tran out_settle when out_dev=1n fall=last
let out_peak_na = 1e9*out_peak
let out_settle_us = 1e6*out_settle
print out_peak_na out_settle_us
.endc
.end
