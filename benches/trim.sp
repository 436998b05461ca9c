* Trim law over every code, supply at the unity code, settling after EN rises, and off current
.include ../cells/trim.spice

* SUPPLY AND TUNING CURRENT
* The trim has its own supply ammeter, so its current excludes the pin source and the bench parts.
VDD VDD 0 dc {vdd}
VTRIM VDD VDDTRIM 0
IITUNE VDD IIN 100n

* OFF-STATE SOURCE
* A pfet mirror that replaces IITUNE for the off check. With EN low the pin opens and its output
* saturates against VDD, so the current into IIN falls to what the trim leaks.
IREFSRC REFSRC 0 0
XSRCD REFSRC REFSRC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSRCO SRCOUT REFSRC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
VSRC SRCOUT IIN 0

* LOGIC PINS
* The code is a swept voltage; each bit driver follows VDD through 1 kOhm.
VCODE CODE 0 0
BT6 T6DRV 0 v = v(VDD)*(floor((v(CODE)+0.5)/64)-2*floor((v(CODE)+0.5)/128))
BT5 T5DRV 0 v = v(VDD)*(floor((v(CODE)+0.5)/32)-2*floor((v(CODE)+0.5)/64))
BT4 T4DRV 0 v = v(VDD)*(floor((v(CODE)+0.5)/16)-2*floor((v(CODE)+0.5)/32))
BT3 T3DRV 0 v = v(VDD)*(floor((v(CODE)+0.5)/8)-2*floor((v(CODE)+0.5)/16))
BT2 T2DRV 0 v = v(VDD)*(floor((v(CODE)+0.5)/4)-2*floor((v(CODE)+0.5)/8))
BT1 T1DRV 0 v = v(VDD)*(floor((v(CODE)+0.5)/2)-2*floor((v(CODE)+0.5)/4))
BT0 T0DRV 0 v = v(VDD)*(floor(v(CODE)+0.5)-2*floor((v(CODE)+0.5)/2))
RT6 T6DRV T6 1k
RT5 T5DRV T5 1k
RT4 T4DRV T4 1k
RT3 T3DRV T3 1k
RT2 T2DRV T2 1k
RT1 T1DRV T1 1k
RT0 T0DRV T0 1k
* The sweeps hold EN high; the transients raise it at 10 us with a 1 us edge.
VEN ENDRV 0 dc {vdd} pwl(0 0 10u 0 11u {vdd})
REN ENDRV EN 1k
* HALF is low, with the half step on, except in the half-step sweep.
VHALF HALFDRV 0 0
RHALF HALFDRV HALF 1k

XDUT VDDTRIM 0 EN IIN IOUT T6 T5 T4 T3 T2 T1 T0 HALF trim

* TUNING REFERENCE DIODE
* The load copies bias's ITUNE diode, with the low range copies behind their switch.
VOUT IOUT REFDIODE 0
XMT1 REFDIODE REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMT2 REFDIODE REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMT3 REFDIODE REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMT4 REFDIODE REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
VRANGEB RANGEBDRV 0 0
RRANGEB RANGEBDRV RANGEB 1k
XMSR REFDIODE RANGEB LOWDRAIN 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1 LOWDRAIN REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML2 LOWDRAIN REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML3 LOWDRAIN REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML4 LOWDRAIN REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML5 LOWDRAIN REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML6 LOWDRAIN REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML7 LOWDRAIN REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML8 LOWDRAIN REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML9 LOWDRAIN REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML10 LOWDRAIN REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML11 LOWDRAIN REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XML12 LOWDRAIN REFDIODE 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

.control
* CODE SWEEP
save vout#branch vtrim#branch vsrc#branch en
dc VCODE 0 127 1
let scale = i(vout)/100n
let steps = 100*(scale[1,127]-scale[0,126])/scale[0,126]
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let scale_min = scale[0]
let scale_max = scale[127]
print step_max_pct step_min_pct scale_min scale_max

* UNITY CODE
* The crossing lies between two codes, and the nearer one is kept.
meas dc crossing when scale=1 rise=1
let below = floor(crossing)
let above = below+1
meas dc scale_below find scale at=$&below
meas dc scale_above find scale at=$&above
let unity_code = below
if abs(scale_above-1) < abs(scale_below-1)
  let unity_code = above
end
meas dc unity_scale find scale at=$&unity_code
meas dc idd_unity find i(vtrim) at=$&unity_code
let idd_added_ua = idd_unity*1e6
print unity_code unity_scale idd_added_ua

* HALF STEP
* What HALF takes away at each code, in mean steps of the law.
let released = scale
let mean_step = (scale[127]-scale[0])/127
let supply = @vdd[dc]
alter VHALF dc = $&supply
dc VCODE 0 127 1
let half_steps = (dc1.released - i(vout)/100n)/dc1.mean_step
let half_min_steps = vecmin(half_steps)
let half_max_steps = vecmax(half_steps)
print half_min_steps half_max_steps
alter VHALF dc = 0
setplot dc1

* LOW RANGE AT THE UNITY CODE
alter VCODE dc = $&unity_code
let supply = @vdd[dc]
alter VRANGEB dc = $&supply
op
let unity_scale_low = i(vout)/100n
print unity_scale_low
alter VRANGEB dc = 0

* SETTLING AFTER EN RISES
* The final value is the mean of the last 10% of the run. A run that has not settled by then
* crosses the band inside that window, which shows as a figure far above any limit.
* Gear integration, because the trapezoidal rule leaves a ringing of about 1% on i(vout) here.
option method=gear
tran 1u 3m 0 2u
let iout = i(vout)
let half_supply = vecmax(v(en))/2
meas tran iout_final avg iout from=2.7m to=3m
let settle_error = abs(iout/iout_final-1)
meas tran en_rise when v(en)=$&half_supply rise=1
meas tran settle_end when settle_error=0.005 cross=last
let trim_settle_us = (settle_end-en_rise)*1e6
print trim_settle_us

alter IITUNE dc = 50n
tran 1u 3m 0 2u
let iout = i(vout)
let half_supply = vecmax(v(en))/2
meas tran iout_final_low avg iout from=2.7m to=3m
let settle_error = abs(iout/iout_final_low-1)
meas tran en_rise_low when v(en)=$&half_supply rise=1
meas tran settle_end_low when settle_error=0.005 cross=last
let trim_settle_low_us = (settle_end_low-en_rise_low)*1e6
print trim_settle_low_us
alter IITUNE dc = 100n

* OFF CURRENT
* The pfet source takes over from IITUNE and EN goes low.
alter IITUNE dc = 0
alter IREFSRC dc = 100n
op
let source_on_na = i(vsrc)*1e9
print source_on_na
alter VEN dc = 0
op
let en_off_na = (i(vtrim)+i(vsrc))*1e9
print en_off_na
.endc
.end
