* Step response waveforms, default Q code, high range tuned to 40 kHz and low range at nominal ITUNE
.include ../cells/bandpass.spice
.include fixture.inc
IIN VMID IN dc 0 ac 1
ISTEP VMID IN dc 0 pulse(0 5n 1m 1u 1u 10m 20m)

.control
* TUNE TO 40 KHZ
* Secant steps on log f0 against log ITUNE, as in the response bench.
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

* HIGH RANGE
* The logic pins start low in a transient and switch at 1 us, so the step waits 1 ms.
reset
save vout#branch
tran 0.25u 1.3m 0 0.25u
linearize vout#branch
let out_na = vout#branch/1n
wrdata step_high.txt out_na

* LOW RANGE
alterparam itune_scale=1
alterparam range_level=0
reset
save vout#branch
tran 1u 2.05m 0 1u
linearize vout#branch
let out_na = vout#branch/1n
wrdata step_low.txt out_na
.endc
.end
