* Supply current with EN low
.include ../cells/bandpass.spice
.include fixture.inc
.param en_level=0

* COMPLIANT REFERENCE SOURCES
* The ideal pin sources of the fixture are set to zero. A pfet mirror on the bench's own supply stands
* in for each reference, so a pin that the filter opens carries only what its source's drain allows.
VBENCH VBENCH 0 {vdd}
IREFBENCH REFDIODE 0 100n
XMREFD REFDIODE REFDIODE VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREFO IREF REFDIODE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ITUNEBENCH TUNEDIODE 0 100n
XMTUNED TUNEDIODE TUNEDIODE VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTUNEO ITUNE TUNEDIODE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
alter iiref dc=0
alter iitune dc=0
save vdd#branch v(itune) v(iref)

* OFF
* The operating point starts with EN low, so no current ever flowed.
tran 1u 2m 0 1u
let idd = -i(vdd)
meas tran idd_off avg idd from=1.5m to=2m
let idd_off_na = idd_off*1e9
print idd_off_na

* ENABLED, SAME SOURCES
* The same bench enabled shows that the compliant sources deliver their current. A reset
* restores the ideal sources, so they are set to zero again.
let supply = @vdd[dc]
set supply = $&supply
alterparam en_level=$supply
reset
alter iiref dc=0
alter iitune dc=0
tran 1u 2m 0 1u
let idd = -i(vdd)
meas tran idd_on avg idd from=1.5m to=2m
let idd_on_ua = idd_on*1e6
print idd_on_ua
.endc
.end
