* Supply current tuned to 40 kHz, every Q code
.include ../cells/bandpass.spice
.include fixture.inc
IIN VMID IN dc 0 ac 1

.control
* TUNE TO 40 KHZ
set factor = 1
repeat 4
  alterparam itune_scale = $factor
  reset
  ac lin 1201 20k 80k
  let slope = deriv(mag(i(vout)))
  meas ac fpeak when slope=0 fall=1
  let next = $factor*40e3/fpeak
  set factor = "$&next"
end
let itune_na = 100*$factor
print itune_na

* SUPPLY OF EVERY CODE
* As the supply bench: the average starts at 1.5 ms, after the logic pins' edge has settled.
let supply = @vdd[dc]
set supply = $&supply
set idd_worst = 0
foreach q1 0 1
  foreach q0 0 1
    let level = $q1*$supply
    alterparam q1_level=$&level
    let level = $q0*$supply
    alterparam q0_level=$&level
    alterparam itune_scale = $factor
    reset
    save vdd#branch
    tran 1u 2m 0 1u
    let idd = -i(vdd)
    meas tran idd_average avg idd from=1.5m to=2m
    let idd_ua = idd_average*1e6
    echo idd_code{$q1}{$q0}_ua = $&idd_ua
    if idd_ua gt $idd_worst
      set idd_worst = $&idd_ua
    end
  end
end
echo idd_tuned_ua = $idd_worst
.endc
.end
