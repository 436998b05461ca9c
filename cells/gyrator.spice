.subckt gyrator VDD VSS VMID VREF T IB1 IB2
XCCII1 VDD VSS VREF T A IB1 ccii1
XCCII2 VDD VSS A VMID T IB2 ccii

* C1, 2.15 pF drawn. The drawn node A adds about 0.2 pF of wiring and plate edge, and the
* Y2 and Z1 ports add more, so the plates are sized for 40 kHz at typical on the extracted gyrator.
XC1A A VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
XC1B A VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
.ends gyrator
