* Z output resistance of CCII1 against its Rx, at 40 kHz and its filter bias
.include supplies.inc

* CCII1 ON ITS FILTER BIAS
.include frontend.inc
XCCII1 VDD 0 VREF X Z IB1 ccii1
IX 0 X dc 0 ac 0
CX X 0 1p
VZ Z VMID dc 0 ac 0

* IB2 AND IB3 LOADS
XCCII2 VDD 0 VMID X2 VMID IB2 ccii
XCCII3 VDD 0 VMID X3 VMID IB3 ccii
CX2 X2 0 1p
CX3 X3 0 1p

.control
* RX, CURRENT INTO X
alter ix acmag=1
ac lin 1 40k 40k
let rx = real(v(x))

* RZ, VOLTAGE AT Z
alter ix acmag=0
alter vz acmag=1
ac lin 1 40k 40k
let rz = 1/real(-i(vz))

let rx_kohm = ac1.rx/1e3
let rz_mohm = rz/1e6
let rz_ratio = rz/ac1.rx
print rx_kohm rz_mohm rz_ratio
.endc
.end
