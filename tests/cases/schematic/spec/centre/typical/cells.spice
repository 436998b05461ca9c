* The cells of bench centre
* gyrator, extracted by Magic
.subckt gyrator VDD VSS VMID VREF T IB1 IB2
X0 xccii2_fa a xccii2_sn VSS sky130_fd_pr__nfet_01v8 w=5 l=1
.ends
* ccii
.subckt ccii VDD VSS Y X Z IB
X0 fa y sn VSS sky130_fd_pr__nfet_01v8 w=5 l=1
.ends
* bias
.subckt bias VDD VSS
.ends
