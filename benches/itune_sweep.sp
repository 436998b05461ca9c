* Centre frequency, Q and peak gain against ITUNE in both ranges, default Q code
.include ../cells/bandpass.spice
.include fixture.inc
IIN VMID IN dc 0 ac 1

.control
* Each point appends one line to itune_sweep.txt:
* range, ITUNE over nominal, f0 (Hz), Q, peak current gain.
* Logic levels come from the VDD source: an alterparam expression on vdd fails to resolve.
let supply = @vdd[dc]
set supply = $&supply
echo "range multiple f0_hz q peak_gain" > itune_sweep.txt

* SWEEP
* Each sweep spans a third to three times the expected centre, so a 25% shift stays inside.
foreach high 1 0
  foreach multiple 0.5 0.63 0.794 1 1.26 1.587 2
    let level = $high*$supply
    alterparam range_level=$&level
    alterparam itune_scale=$multiple
    reset
    let expected = 40e3*$multiple
    set name = high
    if $high = 0
      let expected = expected/4
      set name = low
    end
    let start = expected/3
    let stop = expected*3
    ac dec 400 $&start $&stop
    let gain = mag(i(vout))
    let slope = deriv(gain)
    meas ac f0 when slope=0 fall=1
    meas ac peak find gain at=f0
    let edge = peak/sqrt(2)
    meas ac lower when gain=edge rise=1
    meas ac upper when gain=edge fall=1
    let q = f0/(upper - lower)
    echo "$name $multiple $&f0 $&q $&peak" >> itune_sweep.txt
  end
end

* LOW RANGE, EVERY Q CODE AT NOMINAL ITUNE
alterparam range_level=0
alterparam itune_scale=1
foreach q1 0 1
  foreach q0 0 1
    let level = $q1*$supply
    alterparam q1_level=$&level
    let level = $q0*$supply
    alterparam q0_level=$&level
    reset
    ac dec 400 1e3 100e3
    let gain = mag(i(vout))
    wrdata low_code{$q1}{$q0}.txt gain
  end
end
.endc
.end
