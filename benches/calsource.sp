* Cal source: three-level drive into the tank node
.include ../cells/calsource.spice

.param ical_ref=5.5n period=25u edge=10n rtank=1 ctank=1a
.param cal_on=1 drvp_on=0 drvn_on=0 drive=1

* SUPPLY AND MID-RAIL
VDD VDD 0 {vdd}
VMIDSRC VMID 0 {vmid}

* ICAL LEG
* A bench nfet mirror stands in for the bias block's leg. Its reference comes from VSS, so the
* supply current is the cal source's own.
IREFCAL 0 ICALREF {ical_ref}
XMREF ICALREF ICALREF 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLEG ICALLEG ICALREF 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
VICAL ICAL ICALLEG 0

* TANK NODE
* rtank and ctank stay negligible until the tank run sets them.
VTSRC TSRC 0 {vmid} ac 1
VT TSRC TAMM 0
RTANK TAMM T {rtank}
CTANK T 0 {ctank}

* LOGIC PINS
* DRVP is high for the first third of each period from period/4, DRVN for the third from 3 period/4.
* In a transient, a pin whose _on parameter is 1 stays high, drive=0 stops the pulses, and CAL
* with cal_on=0 rises at 10 us.
VCAL CALDRV 0 dc {cal_on*vdd} pulse({cal_on*vdd} {vdd} 10u {edge} {edge} 1 2)
RCAL CALDRV CAL 1k
VDRVP DRVPDRV 0 dc {drvp_on*vdd} pulse({drvp_on*vdd} {max(drvp_on,drive)*vdd} {period/4} {edge} {edge} {period/3-edge} {period})
RDRVP DRVPDRV DRVP 1k
VDRVN DRVNDRV 0 dc {drvn_on*vdd} pulse({drvn_on*vdd} {max(drvn_on,drive)*vdd} {3*period/4} {edge} {edge} {period/3-edge} {period})
RDRVN DRVNDRV DRVN 1k

XDUT VDD 0 CAL ICAL DRVP DRVN T VMID calsource

* Leakage is in picoamps, and the default abstol and gmin of 1 pA and 1 pS would hide it.
* Trapezoidal integration rings in the ammeter after each edge, by tens of nA; gear damps it.
.option abstol=1e-15 gmin=1e-15 method=gear

.control
save vt#branch vdd#branch vical#branch v(t)

* LEAKAGE, CAL HIGH, DRIVES LOW
op
let i_idle_pa = abs(1e12*i(vt))
print i_idle_pa

* LEAKAGE, CAL LOW
* Both drive levels are tried, since the drive pins may idle either way.
alterparam cal_on=0
reset
op
let leak_low = abs(i(vt))
set leak_low = $&leak_low
alterparam drvp_on=1
alterparam drvn_on=1
reset
op
let leak_high = abs(i(vt))
let i_off_pa = 1e12*max(leak_high, $leak_low)
print i_off_pa

* CAPACITANCE ON T
* Idle, DRVP, DRVN and CAL low; the largest counts.
set cap_worst = 0
foreach state 0 1 2 3
  alterparam cal_on=1
  alterparam drvp_on=0
  alterparam drvn_on=0
  if $state eq 1
    alterparam drvp_on=1
  end
  if $state eq 2
    alterparam drvn_on=1
  end
  if $state eq 3
    alterparam cal_on=0
  end
  reset
  ac lin 1 40k 40k
  let cap = 1e15*imag(i(vt))/(2*pi*40e3)
  echo t_cap_state{$state}_ff = $&cap
  if cap gt $cap_worst
    set cap_worst = $&cap
  end
end
let t_cap_ff = $cap_worst
print t_cap_ff
alterparam cal_on=1
alterparam drvp_on=0
alterparam drvn_on=0

* DRIVE, HIGH RANGE
* The second period is measured. Each edge's net charge is taken over half a CLK period either
* side of it, less what the settled currents on each side carry.
set low_range = 0
set drive_period = 25e-6
repeat 2
  reset
  let tstop = 2.25*$drive_period
  let tstep = $drive_period/2500
  set tstop = $&tstop
  tran $&tstep $tstop
  let itn = -i(vt)
  let idd = -i(vdd)
  let start = 1.25*$drive_period
  let third = $drive_period/3
  let half = $drive_period/24
  let margin = $drive_period/48
  let edges = vector(4)
  let edges[0] = start
  let edges[1] = start + third
  let edges[2] = start + $drive_period/2
  let edges[3] = start + $drive_period/2 + third

  let from = edges[0] + margin
  let to = edges[1] - margin
  meas tran i_plus avg itn from=$&from to=$&to
  let from = edges[2] + margin
  let to = edges[3] - margin
  meas tran i_minus avg itn from=$&from to=$&to
  let from = edges[1] + margin
  let to = edges[2] - margin
  meas tran i_gap1 avg itn from=$&from to=$&to
  let from = edges[3] + margin
  let to = start + $drive_period - margin
  meas tran i_gap2 avg itn from=$&from to=$&to
  meas tran i_cal avg i(vical) from=$&start to=$tstop
  let from = start
  let to = start + $drive_period
  meas tran idd_avg avg idd from=$&from to=$&to

  * charge at each edge, settled current before and after
  let before = vector(4)
  let after = vector(4)
  let before[0] = i_gap2
  let after[0] = i_plus
  let before[1] = i_plus
  let after[1] = i_gap1
  let before[2] = i_gap1
  let after[2] = i_minus
  let before[3] = i_minus
  let after[3] = i_gap2
  set charge_worst = 0
  foreach k 0 1 2 3
    let from = edges[$k] - half
    let to = edges[$k] + half
    meas tran q_edge integ itn from=$&from to=$&to
    let q_net_fc = 1e15*(q_edge - (before[$k] + after[$k])*half)
    echo charge_range{$low_range}_edge{$k}_fc = $&q_net_fc
    if abs(q_net_fc) gt $charge_worst
      let q_abs = abs(q_net_fc)
      set charge_worst = $&q_abs
    end
  end

  if $low_range eq 0
    let i_plus_na = 1e9*i_plus
    let i_minus_na = -1e9*i_minus
    let ical_na = 1e9*i_cal
    let imbalance_pct = 100*(i_plus + i_minus)/i_cal
    let charge_fc = $charge_worst
    let idd_na = 1e9*idd_avg
    print ical_na i_plus_na i_minus_na imbalance_pct charge_fc idd_na
  else
    let i_plus_lo_na = 1e9*i_plus
    let i_minus_lo_na = -1e9*i_minus
    let ical_lo_na = 1e9*i_cal
    let imbalance_lo_pct = 100*(i_plus + i_minus)/i_cal
    let charge_lo_fc = $charge_worst
    print ical_lo_na i_plus_lo_na i_minus_lo_na imbalance_lo_pct charge_lo_fc
  end

  * LOW RANGE NEXT
  set low_range = 1
  set drive_period = 100e-6
  alterparam ical_ref=1.4n
  alterparam period=100u
end

* SETTLING AFTER CAL RISES
* DRVP held high and DRVN low. The time is from CAL's edge until the current into T stays within 1% of its
* final value, the average over the last 0.5 ms of 10 ms. PD starts parked at VDD and slews down on
* ICAL alone, so the low range is the slowest.
alterparam cal_on=0
alterparam drvp_on=1
alterparam drive=0
foreach reference 1.4n 5.5n
  alterparam ical_ref=$reference
  reset
  tran 2u 10m
  let itn = -i(vt)
  meas tran i_final avg itn from=9.5m to=10m
  let settle_error = abs(itn - i_final)/(0.01*i_final)
  meas tran settle_time when settle_error=1 fall=last
  let settle_us = 1e6*(settle_time - 10e-6)
  set settle_{$reference} = $&settle_us
end
echo cal_settle_lo_us = $settle_1.4n
echo cal_settle_us = $settle_5.5n
alterparam cal_on=1
alterparam drvp_on=0
alterparam drive=1

* SWING ON A TANK LOAD
* 50 pF with 300 kOhm to the mid-rail. The run lasts eight periods so the RC has settled.
alterparam ical_ref=5.5n
alterparam period=25u
alterparam rtank=300k
alterparam ctank=50p
reset
tran 10n 200u
meas tran t_max max v(t) from=175u to=200u
meas tran t_min min v(t) from=175u to=200u
meas tran t_mean avg v(t) from=175u to=200u
let t_swing_mv = 1e3*(t_max - t_min)/2
let t_shift_uv = 1e6*(t_mean - @vmidsrc[dc])
print t_swing_mv t_shift_uv
.endc
.end
