* ccii, extracted by Magic
.subckt ccii VDD VSS Y X Z IB
X0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
X1 BN IB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
X2 BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
X3 SN BN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
X4 SN VSS SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
X5 FA Y SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=0.725 pd=10.58 ps=5.29
X6 SN X FB VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.725 as=1.45 pd=5.29 ps=10.58
X7 FB X SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=0.725 pd=10.58 ps=5.29
X8 SN Y FA VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.725 as=1.45 pd=5.29 ps=10.58
X9 FA Y SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=0.725 pd=10.58 ps=5.29
X10 SN X FB VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.725 as=1.45 pd=5.29 ps=10.58
X11 FB X SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=0.725 pd=10.58 ps=5.29
X12 SN Y FA VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=0.725 as=1.45 pd=5.29 ps=10.58
X13 SN VSS SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
X14 RL IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
X15 RL RL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
X16 PT RL SN VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
X17 PT PT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
X18 SP PT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
X19 SP VDD SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
X20 DA Y SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
X21 SP X DB VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.29 ps=20.58
X22 DB X SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
X23 SP Y DA VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.29 ps=20.58
X24 DA Y SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
X25 SP X DB VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.29 ps=20.58
X26 DB X SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
X27 SP Y DA VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.29 ps=20.58
X28 SP VDD SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
X29 FA IB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
X30 FB IB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
X31 CP CP xcasc_CM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
X32 xcasc_CM CP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
X33 CP RL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
X34 DA CP FA VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
X35 DB CP FB VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
X36 DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
X37 DB DB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
X38 PB DB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
X39 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
X40 X PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
X41 VSS DA X VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
X42 Z PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
X43 Z DA VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cw0 FA VSS 4.71e-15
Cw1 FB VSS 4.38e-15
Cw2 FB X 3.1e-16
Cw3 DA VSS 8.92e-15
Cw4 DB VSS 5.07e-15
Cw5 PB VSS 9.64e-15
Cw6 SN VSS 5.55e-15
Cw7 SP VDD 4.2e-15
Cw8 X VSS 2.31e-15
Cw9 X Y 1.7e-16
Cw10 VSS xcasc_CM 6.2e-16
.ends ccii
