* Supply current, idle, high range
.include ../cells/bandpass.spice
.include fixture.inc

.control
* The average starts at 1.5 ms, after the range switch at 1 us has settled.
save vdd#branch
tran 1u 2m 0 1u
let idd = -i(vdd)
meas tran idd_average avg idd from=1.5m to=2m
let idd_ua = idd_average*1e6
print idd_ua
.endc
.end
