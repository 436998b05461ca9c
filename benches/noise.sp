* Output noise current from 32 to 48 kHz
.include ../cells/bandpass.spice
.include fixture.inc
IIN VMID IN dc 0 ac 1

.control
save i(vout)

* TUNE TO 40 KHZ
* f0 follows ITUNE, so each step scales ITUNE by the frequency error.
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
alterparam itune_scale = $factor
reset
ac lin 1201 20k 80k
let slope = deriv(mag(i(vout)))
meas ac fpeak when slope=0 fall=1
let f0_khz = fpeak/1e3
let itune_na = 100*$factor
print f0_khz itune_na

* NOISE
* The load resistor is made noiseless so that the figure is the filter's own noise.
alter rload noisy=0
noise v(outload, vmid) iin lin 321 32k 48k
* noise leaves its integrated plot current, so step back to the spectrum
setplot previous
let zload = 100k/sqrt(1 + (2*pi*frequency*100k*1p)^2)
let density = (onoise_spectrum/zload)^2
let n = length(density)
let power = (mean(density)*n - (density[0] + density[n-1])/2)*(48k - 32k)/(n - 1)
let noise_na = sqrt(power)/1n
print noise_na
.endc
.end
