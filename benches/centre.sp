* Centre frequency at nominal ITUNE, high range
.include ../cells/bandpass.spice
.include fixture.inc
IIN VMID IN dc 0 ac 1

.control
ac dec 400 10k 160k
let gain = mag(i(vout))
let slope = deriv(gain)
meas ac f0 when slope=0 fall=1
let f0_khz = f0/1000
print f0_khz
.endc
.end
