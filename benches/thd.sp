* Gain and harmonic distortion of a 40 kHz tone against its amplitude
.include ../cells/bandpass.spice
.include fixture.inc
IIN VMID IN dc 0 ac 1 sin(0 5n 40k)

.control
save i(vout)

* TUNE TO 40 KHZ
* Same steps as the tone bench, so both run at the same ITUNE.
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

* TONES
* Each amplitude appends one line to thd.txt: peak input (nA), gain (dB), HD2, HD3 (dBc), THD (%).
* Harmonics 2 to 5 by projection over the last 10 periods, as in the tone bench.
echo "peak_na gain_db hd2_dbc hd3_dbc thd_pct" > thd.txt
option reltol=1e-5
foreach peak_na 2 5 10 20 50 100 200 400
  let peak = $peak_na*1e-9
  alter @iin[sin] = [ 0 $&peak 40k ]
  tran 62.5n 1.25m 1m 62.5n
  linearize i(vout)
  let n = length(time)
  let t = time[0,n-2]
  let x = i(vout)[0,n-2]
  let w = 2*pi*40e3
  let a1 = 2*sqrt(mean(x*cos(w*t))^2 + mean(x*sin(w*t))^2)
  let a2 = 2*sqrt(mean(x*cos(2*w*t))^2 + mean(x*sin(2*w*t))^2)
  let a3 = 2*sqrt(mean(x*cos(3*w*t))^2 + mean(x*sin(3*w*t))^2)
  let a4 = 2*sqrt(mean(x*cos(4*w*t))^2 + mean(x*sin(4*w*t))^2)
  let a5 = 2*sqrt(mean(x*cos(5*w*t))^2 + mean(x*sin(5*w*t))^2)
  let gain_db = db(a1/($peak_na*1e-9))
  let hd2_dbc = db(a2/a1)
  let hd3_dbc = db(a3/a1)
  let thd_pct = 100*sqrt(a2^2 + a3^2 + a4^2 + a5^2)/a1
  print thd_pct
  echo "$peak_na $&gain_db $&hd2_dbc $&hd3_dbc $&thd_pct" >> thd.txt
end
.endc
.end
