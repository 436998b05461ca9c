* Rail-to-rail Y-to-X following and Rx of each conveyor at its filter bias
.include supplies.inc

* CONVEYORS ON THEIR FILTER BIAS
.include frontend.inc
VY Y 0 {vmid}
XCCII1 VDD 0 Y X1 VMID IB1 ccii1
XCCII2 VDD 0 Y X2 VMID IB2 ccii
XCCII3 VDD 0 Y X3 VMID IB3 ccii
IX1 0 X1 dc 0
IX2 0 X2 dc 0
IX3 0 X3 dc 0
CX1 X1 0 1p
CX2 X2 0 1p
CX3 X3 0 1p

* Y stops 0.1 V short of each rail, where the X stage leaves saturation.
.dc VY 0.1 {vdd-0.1} 0.01

.control
save v(y) v(x1) v(x2) v(x3)

* FOLLOWING, X UNLOADED
run
let error1 = abs(v(x1)-v(y))
let error2 = abs(v(x2)-v(y))
let error3 = abs(v(x3)-v(y))
let error_mv = 1000*max(vecmax(error1), max(vecmax(error2), vecmax(error3)))
print error_mv

* RX AGAINST Y, FROM A 2 MV STEP OF X CURRENT
alter ix1 dc=2e-9/1.5
alter ix2 dc=2e-9/6
alter ix3 dc=2e-9/2
run
alter ix1 dc=-2e-9/1.5
alter ix2 dc=-2e-9/6
alter ix3 dc=-2e-9/2
run
let rx1 = (dc2.v(x1)-dc3.v(x1))/(4e-9/1.5)
let rx2 = (dc2.v(x2)-dc3.v(x2))/(4e-9/6)
let rx3 = (dc2.v(x3)-dc3.v(x3))/(4e-9/2)
let rx_spread = max(vecmax(rx1)/vecmin(rx1), max(vecmax(rx2)/vecmin(rx2), vecmax(rx3)/vecmin(rx3)))
set wr_singlescale
set wr_vecnames
wrdata rx_sweep.txt rx1 rx2 rx3
print rx_spread
.endc
.end
