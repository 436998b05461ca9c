* Comparator offset after auto-zero, early and after a 15 ms hold, capacitance on T, supply current
.include ../cells/comparator.spice

* TIMING
* Strobes come every half period of the 40 kHz drive, high for 4 of its 6 CLK periods. AZ falls
* while STROBE is low, and the next strobe completes the auto-zero. The hold before the late
* staircase is the low range's longest search.
.param period=12.5u strobe_high=8.33u edge=10n
.param cal_on=5u az_end=105u complete=110u
.param early={complete + 90u} late={az_end + 15m} steps=21
.param stop_early={early + steps*period} cal_off={late + steps*period + 10u}
.param t_shift=3m stair_start=-0.2m stair_step=20u lead=80u
.param cal_dc=0 az_dc=0
.csparam period={period} strobe_high={strobe_high} cal_on={cal_on} az_end={az_end} complete={complete}
.csparam early={early} late={late} steps={steps} cal_off={cal_off} supply={vdd}

* SUPPLY AND ICMP
* The bias block's ICMP leg is a plain nfet mirror here. Its reference is not counted in idd.
VDD VDD 0 {vdd}
VDDCMP VDD VDDC 0
IREFCMP VDD NREF 10n
XNREF NREF NREF 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNMIR ICMP NREF 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VREF AS THE FILTER GIVES IT
VMIDSRC VMIDSRC 0 {vmid}
RVREF VMIDSRC VREF 8meg
CVREF VREF 0 4p

* TANK NODE
* The rest level sits t_shift above VREF. Each staircase starts lead before its first strobe
* and steps 6 us before each strobe, so T is still moving slowly when it is sampled.
VTREST TREST 0 dc {vmid + t_shift} ac 1
BSTAIR TDRIVE TREST V = (time > early - lead && time < stop_early - 6u) ? stair_start + stair_step*max(0, floor((time - early + 6u)/period)) : ((time > late - lead && time < late + steps*period - 6u) ? stair_start + stair_step*max(0, floor((time - late + 6u)/period)) : 0)
RTANK TDRIVE T 200k
CTANK T 0 50p
VTSENSE T TPIN 0

* LOGIC PINS
* The DC levels serve the AC runs only.
VCAL CALDRV 0 dc {cal_dc} pwl(0 0 {cal_on} 0 {cal_on + edge} {vdd} {cal_off} {vdd} {cal_off + edge} 0)
RCAL CALDRV CAL 1k
VAZ AZDRV 0 dc {az_dc} pwl(0 {vdd} {az_end} {vdd} {az_end + edge} 0)
RAZ AZDRV AZ 1k
* One strobe completes the auto-zero, then one strobe for each step of each staircase.
VSTCOMP STCOMP 0 pulse(0 {vdd} {complete} {edge} {edge} {strobe_high} 1 1)
VSTEARLY STEARLY STCOMP pulse(0 {vdd} {early} {edge} {edge} {strobe_high} {period} {steps})
VSTLATE STDRV STEARLY pulse(0 {vdd} {late} {edge} {edge} {strobe_high} {period} {steps})
RSTROBE STDRV STROBE 1k

XDUT VDDC 0 CAL ICMP TPIN VREF AZ STROBE DECISION comparator
CDECISION DECISION 0 2f $ the tuner's first flip-flop

* Gear repeats the sampling switch's charge after the quiet hold, where trapezoidal integration
* does not. Reltol 3e-5 moved the threshold of one sample by 0.6 uV against 1e-5, while at 1e-4
* the decisions along a staircase were no longer monotonic. The default gmin of 1e-12 S would
* drain a stored node at 0.35 V by 0.35 pA, several times the kit's junction leakage at 70 C.
.option method=gear reltol=3e-5 gmin=1e-15

.control
save v(t) v(decision) vddcmp#branch vtsense#branch
tran 0.2u 15.7m 0 5u

* CHARGE DRAWN FROM T AT CAL RISE
* SAMPLE starts from VSS here, as after power-up. A recalibration finds it at the last rest level.
let kick_to = cal_on + 50u
meas tran q_kick integ vtsense#branch from=$&cal_on to=$&kick_to
let t_kick_fc = 1e15*q_kick
print t_kick_fc

* REST LEVEL
* Taken before the strobe that completes the auto-zero, which samples T at rest.
let t_rest_from = complete - 20u
meas tran t_rest avg v(t) from=$&t_rest_from to=$&complete

* EARLY STAIRCASE
* DECISION changes after the falling edge of the strobe whose rising edge sampled T. The level
* is the middle of the last sample below and the first above the threshold.
let first_decided = early + strobe_high + 1u
meas tran first_low find v(decision) at=$&first_decided
let flip_from = early + strobe_high + 2u
meas tran t_flip_early when v(decision)=0.9 rise=1 from=$&flip_from
let k_early = floor((t_flip_early - early)/period)
let t_above = early + k_early*period
let t_below = t_above - period
meas tran above_early find v(t) at=$&t_above
meas tran below_early find v(t) at=$&t_below

* LATE STAIRCASE
let first_decided = late + strobe_high + 1u
meas tran first_low_late find v(decision) at=$&first_decided
let flip_from = late + strobe_high + 2u
meas tran t_flip_late when v(decision)=0.9 rise=1 from=$&flip_from
let k_late = floor((t_flip_late - late)/period)
let t_above = late + k_late*period
let t_below = t_above - period
meas tran above_late find v(t) at=$&t_above
meas tran below_late find v(t) at=$&t_below

* A flip at the first step, or DECISION high before it, means the threshold lies below the staircase.
if (first_low gt 0.9) | (first_low_late gt 0.9) | (k_early lt 1) | (k_late lt 1)
  meas tran below_staircase when v(decision)=100
end

let offset_early_mv = 1e3*((above_early + below_early)/2 - t_rest)
let offset_late_mv = 1e3*((above_late + below_late)/2 - t_rest)
let offset_mv = max(abs(offset_early_mv), abs(offset_late_mv))
print offset_mv offset_early_mv offset_late_mv

* SUPPLY CURRENT
* Working over eight strobe cycles of the late staircase, off after CAL falls.
let on_from = late + 10*period
let on_to = late + 18*period
meas tran idd_on avg vddcmp#branch from=$&on_from to=$&on_to
let off_from = cal_off + 20u
let off_to = cal_off + 70u
meas tran idd_off avg vddcmp#branch from=$&off_from to=$&off_to
let idd_on_na = 1e9*idd_on
let idd_off_na = 1e9*idd_off
print idd_on_na idd_off_na

* CAPACITANCE ON T
* AC runs at 40 kHz with STROBE low, in normal operation (CAL low) and while tracking between
* decisions (CAL high, AZ low).
reset
save v(t) vtsense#branch
ac lin 1 40k 40k
let idle_ff = 1e15*imag(vtsense#branch/v(t))/(2*pi*40e3)
set idle = $&idle_ff
set high = $&supply
alterparam cal_dc=$high
reset
save v(t) vtsense#branch
ac lin 1 40k 40k
let t_cap_cal_ff = 1e15*imag(vtsense#branch/v(t))/(2*pi*40e3)
let t_cap_idle_ff = $idle
print t_cap_idle_ff t_cap_cal_ff
.endc
.end
