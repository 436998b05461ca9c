* Grounded inductor L = C1 Rx1 Rx2 at T, in parallel with Rx1

.subckt gyrator VDD VSS VMID VREF T IB1 IB2
XCCII1 VDD VSS VREF T A IB1 ccii1
XCCII2 VDD VSS A VMID T IB2 ccii

* C1, 2.3 pF drawn, about 2.6 pF with the Y2 and Z1 ports
XC1A A VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XC1B A VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.ends gyrator
