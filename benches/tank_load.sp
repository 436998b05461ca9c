* Capacitance that the self-tuning blocks add to the tank node, idle and calibrating
.include supplies.inc
.include frontend.inc

* BLOCKS ON T AS THE FILTER WIRES THEM
VT T 0 dc {vmid} ac 1
XCAL VDD 0 CAL ICAL DRVP DRVN T VMID calsource
XCMP VDD 0 CAL ICMP T VREF AZ STROBE DECISION comparator

.control
let supply = @vdd[dc]
set supply = $&supply

* IDLE
reset
ac lin 3 10k 40k
let load_pf = 1e12*imag(-i(vt))[2]/(2*pi*40e3)
set idle = $&load_pf
echo t_load_idle_pf = $idle

* CALIBRATING
alterparam cal_level=$supply
reset
ac lin 3 10k 40k
let load_pf = 1e12*imag(-i(vt))[2]/(2*pi*40e3)
set calibrating = $&load_pf
echo t_load_cal_pf = $calibrating

let both = vector(2)
let both[0] = $idle
let both[1] = $calibrating
let t_load_pf = vecmax(both)
print t_load_pf
.endc
.end
