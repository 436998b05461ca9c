* Q and step response, filter tuned to 40 kHz
.include ../cells/bandpass.spice
.include fixture.inc
IIN VMID IN dc 0 ac 1
ISTEP VMID IN dc 0 pulse(0 5n 1m 1u 1u 10m 20m)

.control
* TUNE TO 40 KHZ
* Secant steps on log f0 against log ITUNE.
set itune_last = 1
set f0_last = 1
set itune = 1
let step = 0
while step lt 4
  alterparam itune_scale=$itune
  reset
  ac dec 400 10e3 160e3
  let gain = mag(i(vout))
  let slope = deriv(gain)
  meas ac f0 when slope=0 fall=1
  let next = $itune*40e3/f0
  if step gt 0
    let change = ln(f0/$f0_last)
    if abs(change) gt 1e-6
      let next = $itune*(40e3/f0)^(ln($itune/$itune_last)/change)
    end
  end
  set itune_last = $itune
  set f0_last = $&f0
  set itune = $&next
  let step = step + 1
end
alterparam itune_scale=$itune
let itune_na = 100*$itune
print itune_na

* Q FOR EACH CODE
* Logic levels come from the VDD source: an alterparam expression on vdd fails to resolve.
let supply = @vdd[dc]
set supply = $&supply
foreach q1 0 1
  foreach q0 0 1
    let level = $q1*$supply
    alterparam q1_level=$&level
    let level = $q0*$supply
    alterparam q0_level=$&level
    reset
    ac dec 400 4e3 400e3
    let gain = mag(i(vout))
    let slope = deriv(gain)
    meas ac f0 when slope=0 fall=1
    meas ac peak find gain at=f0
    let edge = peak/sqrt(2)
    meas ac lower when gain=edge rise=1
    meas ac upper when gain=edge fall=1
    let q = f0/(upper - lower)
    let f0_khz = f0/1000
    echo q_code{$q1}{$q0} = $&q
    wrdata response_code{$q1}{$q0}.txt gain
    if $q1 = 1
      if $q0 = 0
        echo tuned_khz = $&f0_khz
        echo q = $&q
      end
    end
  end
end

* Q AT TWICE THE TUNED ITUNE
alterparam q1_level=$supply
alterparam q0_level=0
let double = 2*$itune
alterparam itune_scale=$&double
reset
ac dec 400 8e3 800e3
let gain = mag(i(vout))
let slope = deriv(gain)
meas ac f0 when slope=0 fall=1
meas ac peak find gain at=f0
let edge = peak/sqrt(2)
meas ac lower when gain=edge rise=1
meas ac upper when gain=edge fall=1
let q_2x_itune = f0/(upper - lower)
print q_2x_itune

* STEP RESPONSE OF EVERY CODE, HIGH RANGE
* The transient op starts with the logic pins low, so the tank rings after the range switch
* at 1 us; the step waits 1 ms for that ring to die out.
* The late window runs from 8 to 10 periods after the step, where Q = 7 leaves about 0.03.
* An oscillating tank can still show a normal AC peak, so every code gets its own step.
alterparam itune_scale=$itune
set decay_worst = 0
foreach q1 0 1
  foreach q0 0 1
    let level = $q1*$supply
    alterparam q1_level=$&level
    let level = $q0*$supply
    alterparam q0_level=$&level
    reset
    save vout#branch
    tran 0.25u 1.3m 0 0.25u
    let out = i(vout)
    meas tran first_max max out from=1m to=1.025m
    meas tran first_min min out from=1m to=1.025m
    meas tran late_max max out from=1.2m to=1.25m
    meas tran late_min min out from=1.2m to=1.25m
    let decay = (late_max - late_min)/(first_max - first_min)
    echo decay_code{$q1}{$q0} = $&decay
    if decay gt $decay_worst
      set decay_worst = $&decay
    end
    if $q1 = 1
      if $q0 = 0
        let decay_ratio = decay
        print decay_ratio
      end
    end
  end
end
echo decay_worst = $decay_worst

* STEP RESPONSE, LOW RANGE
* Windows scaled to 10 kHz: first cycle 0 to 100 us, late window 800 to 1000 us after the step.
alterparam itune_scale=1
alterparam q1_level=$supply
alterparam q0_level=0
alterparam range_level=0
reset
tran 1u 2.05m 0 1u
let out = i(vout)
meas tran first_max max out from=1m to=1.1m
meas tran first_min min out from=1m to=1.1m
meas tran late_max max out from=1.8m to=2m
meas tran late_min min out from=1.8m to=2m
let lo_decay_ratio = (late_max - late_min)/(first_max - first_min)
print lo_decay_ratio
.endc
.end
