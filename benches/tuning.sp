* Tuning range, high and low range at half and twice nominal ITUNE
.include ../cells/bandpass.spice
.include fixture.inc
IIN VMID IN dc 0 ac 1

.control
* RANGE ENDS
* Each sweep spans a third to three times the expected centre, so a 25% shift stays inside.
* Logic levels come from the VDD source: an alterparam expression on vdd fails to resolve.
let supply = @vdd[dc]
set supply = $&supply
foreach high 1 0
  foreach multiple 0.5 2
    let level = $high*$supply
    alterparam range_level=$&level
    alterparam itune_scale=$multiple
    reset
    let expected = 40e3*$multiple
    set name = hi_
    if $high = 0
      let expected = expected/4
      set name = lo_
    end
    let start = expected/3
    let stop = expected*3
    ac dec 400 $&start $&stop
    let gain = mag(i(vout))
    let slope = deriv(gain)
    meas ac f0 when slope=0 fall=1
    let f0_khz = f0/1000
    if $multiple lt 1
      echo {$name}bottom_khz = $&f0_khz
    else
      echo {$name}top_khz = $&f0_khz
    end
  end
end

* LOW RANGE AT NOMINAL ITUNE
alterparam range_level=0
alterparam itune_scale=1
reset
ac dec 400 3.3e3 30e3
let gain = mag(i(vout))
let slope = deriv(gain)
meas ac f0 when slope=0 fall=1
meas ac peak find gain at=f0
let lo_nominal_khz = f0/1000
let lo_gain_db = 20*log10(peak)
print lo_nominal_khz lo_gain_db
.endc
.end
