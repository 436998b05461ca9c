* Tone gain and third harmonic at 40 kHz
.include ../cells/bandpass.spice
.include fixture.inc
IIN VMID IN dc 0 ac 1 sin(0 5n 40k)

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

* TONE
* The step is 1/400 of a period, and 40 periods settle the tank before the last 10 are analysed.
option reltol=1e-5
tran 62.5n 1.25m 1m 62.5n
linearize i(vout)
let n = length(time)
let t = time[0,n-2]
let x = i(vout)[0,n-2]
let w = 2*pi*40e3
let a1 = 2*sqrt(mean(x*cos(w*t))^2 + mean(x*sin(w*t))^2)
let a3 = 2*sqrt(mean(x*cos(3*w*t))^2 + mean(x*sin(3*w*t))^2)
let gain_db = db(a1/5n)
let hd3_dbc = db(a3/a1)
print gain_db hd3_dbc
.endc
.end
