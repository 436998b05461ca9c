* A cut-down extracted gyrator and its leaves, for the wiring and plate readers
.subckt gyrator VDD VSS VMID VREF T IB1 IB2
X0 xccii2_fa a xccii2_sn VSS sky130_fd_pr__nfet_01v8 ad=2 pd=10.8 as=1 ps=5.4 w=5 l=1
X43 a VSS sky130_fd_pr__cap_mim_m3_1 l=23.2 w=23.2
X111 a VSS sky130_fd_pr__cap_mim_m3_1 l=23.2 w=23.2
Cw0 IB1 a 8.5e-15
Cw1 T a 7.7e-15
Cw2 a VSS 1.5e-13
Cw3 T VSS 1.29e-14
Cw4 VMID VREF 1e-16
.ends

.subckt ccii1 VDD VSS Y X Z IB
Cw0 IB Z 7.9e-15
Cw1 VSS Z 3.9e-15
Cw2 VSS X 8.2e-15
.ends

.subckt ccii VDD VSS Y X Z IB
Cw0 VSS Y 1.0e-14
Cw1 VDD Z 8.9e-16
.ends
