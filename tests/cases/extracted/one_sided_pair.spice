* Conveyor with no Z copy in its sink mirror, written for the pair-diffusion test
.subckt ccii VDD VSS Y X Z IB
X1 fa Y sn VSS sky130_fd_pr__nfet_01v8 ad=2 pd=9.4 as=1 ps=5.4 w=5 l=1
X2 sn X fb VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=1
X3 fb X sn VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=1 ps=5.4 w=5 l=1
X4 sn Y fa VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5.4 as=2 ps=9.4 w=5 l=1
X5 da Y sp VDD sky130_fd_pr__pfet_01v8 ad=2 pd=10.4 as=2 ps=10.4 w=10 l=1
X6 db X sp VDD sky130_fd_pr__pfet_01v8 ad=2 pd=10.4 as=2 ps=10.4 w=10 l=1
X7 X da VSS VSS sky130_fd_pr__nfet_01v8 ad=1.6 pd=8.4 as=1.6 ps=8.4 w=8 l=2
X9 X pb VDD VDD sky130_fd_pr__pfet_01v8 ad=1.6 pd=8.4 as=1.6 ps=8.4 w=8 l=2
X10 zpd pb VDD VDD sky130_fd_pr__pfet_01v8 ad=1.6 pd=8.4 as=1.6 ps=8.4 w=8 l=2
.ends ccii
