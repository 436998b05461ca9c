* Output noise current spectrum, filter tuned to 40 kHz
.include ../cells/bandpass.spice
.include fixture.inc
IIN VMID IN dc 0 ac 1

.control
save i(vout)

* TUNE TO 40 KHZ
* Same steps as the noise bench, so both run at the same ITUNE.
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

* SPECTRUM
* The load resistor is made noiseless so that the spectrum is the filter's own noise.
alter rload noisy=0
noise v(outload, vmid) iin dec 100 1k 1meg
setplot previous
let zload = 100k/sqrt(1 + (2*pi*frequency*100k*1p)^2)
let density = onoise_spectrum/zload
let peak_density_pa = vecmax(density)/1e-12
print peak_density_pa
wrdata noise_spectrum.txt density
.endc
.end
