* Mute switches between CCII3's Z port and the output
.include ../cells/mute.spice

.param mute_on=0 tone=5n edge=10n

* SUPPLY AND MID-RAIL
VDD VDD 0 {vdd}
VMIDSRC VMID 0 {vmid}

* Z PORT AND LOAD
IZ VMID Z dc 0 sin(0 {tone} 40k)
RZ Z VMID 20meg
XDUT VDD 0 MUTE Z OUT VMID mute
VOUT OUT OUTLOAD 0
RLOAD OUTLOAD VMID 100k
CLOAD OUTLOAD VMID 1p

* IDEAL PATH
* The same source and load with Z wired straight to the load
IZREF VMID ZREF dc 0 sin(0 {tone} 40k)
RZREF ZREF VMID 20meg
VOUTREF ZREF OUTLOADREF 0
RLOADREF OUTLOADREF VMID 100k
CLOADREF OUTLOADREF VMID 1p

* MUTE PIN
* High from 2 us to 12 us in the unmuted runs, and throughout with mute_on=1
VMUTE MUTEDRV 0 dc {mute_on*vdd} pulse({mute_on*vdd} {vdd} 2u {edge} {edge} {10u-edge} 1)
RMUTE MUTEDRV MUTE 1k

* Leakage is in picoamps, below the default abstol and gmin of 1 pA and 1 pS.
* Trapezoidal integration rings in the ammeter after each edge; gear damps it.
.option abstol=1e-15 gmin=1e-15 method=gear

.control
save vout#branch voutref#branch v(outload) v(vmid)

* LEAKAGE, MUTED
alterparam mute_on=1
reset
op
let out_leak_pa = 1e12*abs(i(vout))
print out_leak_pa

* TONE, MUTED
* What reaches OUT from Z while muted, as the 40 kHz amplitude over the same window as below
option reltol=1e-5
tran 25n 200u 75u 25n
linearize i(vout)
let n = length(time)
let t = time[0,n-2]
let x = i(vout)[0,n-2]
let w = 2*pi*40e3
let a1 = 2*sqrt(mean(x*cos(w*t))^2 + mean(x*sin(w*t))^2)
let out_feedthrough_pa = 1e12*a1
print out_feedthrough_pa

* TONE, UNMUTED
* Eight periods of 40 kHz, of which the last five are analysed.
alterparam mute_on=0
reset
tran 25n 200u 75u 25n
linearize i(vout) i(voutref)
let n = length(time)
let t = time[0,n-2]
let x = i(vout)[0,n-2]
let xref = i(voutref)[0,n-2]
let w = 2*pi*40e3
let a1 = 2*sqrt(mean(x*cos(w*t))^2 + mean(x*sin(w*t))^2)
let a3 = 2*sqrt(mean(x*cos(3*w*t))^2 + mean(x*sin(3*w*t))^2)
let a1ref = 2*sqrt(mean(xref*cos(w*t))^2 + mean(xref*sin(w*t))^2)
let gain_error_pct = 100*(a1/a1ref - 1)
let hd3_dbc = db(a3/a1)
print gain_error_pct hd3_dbc

* MUTE EDGES
* No tone, so OUT carries only what the switches put there. The charge is the ammeter's
* integral over 0.5 us before to 3 us after each edge. The excursion is the load resistor's
* current, since the ammeter also carries the sub-nanosecond spike into the 1 pF.
option reltol=1e-3
alterparam tone=0
reset
tran 1n 20u
let iout = abs(i(vout))
let iload = abs(v(outload) - v(vmid))/100e3
meas tran q_rise integ i(vout) from=1.5u to=5u
meas tran q_fall integ i(vout) from=11.5u to=15u
meas tran peak_rise max iout from=1.5u to=5u
meas tran peak_fall max iout from=11.5u to=15u
meas tran load_rise max iload from=1.5u to=5u
meas tran load_fall max iload from=11.5u to=15u
let out_charge_fc = 1e15*max(abs(q_rise), abs(q_fall))
let out_spike_na = 1e9*max(peak_rise, peak_fall)
let out_peak_na = 1e9*max(load_rise, load_fall)
print out_charge_fc out_peak_na out_spike_na
.endc
.end
