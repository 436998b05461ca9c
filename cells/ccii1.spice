* CCII1: the conveyor with its X and Z mirrors at K = 1/3, Rx = 2 n UT / (K I_T)
* IB1 is three times the IB of a K = 1 conveyor, so Rx is unchanged and every inner node
* (FA, FB, DA, DB, PB) carries three times the current at a third of the impedance.

.subckt ccii1 VDD VSS Y X Z IB

* BIAS FROM IB
* Every leg below is a whole multiple of the IB diode, so one unit carries I_T/4.
XMBP IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ one unit, 320 um2 because its mismatch goes straight into I_T
XMBL BN IB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ one unit into the nfet reference, sized as XMBP
XMBN BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 160 um2 for tail matching

* N PAIR AND TAIL
XMTN SN BN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 4 units: I_T sets Rx, DC only so area is free
XMN1 FA Y SN VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ W/L 20 keeps 2x ITUNE of CCII2 in weak inversion
XMN2 FB X SN VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches XMN1

* TAIL DIVERTER TO THE P PAIR
* The N pair keeps the whole tail while Y and X stay above VREFL. Below it the diverter takes
* the tail and the P pair conducts, so no pfet needs headroom at mid-rail.
XMRB RL IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ quarter unit
XMRL RL RL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.6 ps=1.6 $ W/L 1/8 at 1/16 of I_T: VREFL near 0.58 V at typical, 0.3 V below mid-rail
XMDV PT RL SN VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ same as one pair device
XMPD PT PT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ DC only
XMPT SP PT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ copies XMPD, 1:1

* P PAIR
XMP1 DA Y SP VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ off at mid-rail, takes over near VSS
XMP2 DB X SP VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ matches XMP1

* FOLDED SUMMING
* The N pair drains sit near VDD, so the N pair follows up to the rail.
XMFA FA IB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ I_S = I_T; half the diode's length keeps the drain load on FA small
XMFB FB IB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ matches XMFA
* Two 10 um devices in series stand for one 20 um device, whose model bin is broken at ss.
XMCB CP CP CM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 120 times the cascode density, leaves about 0.13 V on the fold sources
XMCT CM CP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ upper half of the stack
XMCS CP RL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.6 ps=1.6 $ copies the VREFL leg
XMCA DA CP FA VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode, low impedance at FA
XMCC DB CP FB VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches XMCA

* SUMMING DIODES
XMDA DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 32 um2 for the X and Z mirror match
XMDB DB DB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ matches XMDA
XMDC PB DB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ turns DB up into a pfet gate
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ 64 um2 for pfet match

* CLASS-AB X STAGE, K = 1/3
XMXP X PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ a third of XMPB; 10 um, not 10.7, because narrower pfets conduct more per um
XMXN X DA VSS VSS sky130_fd_pr__nfet_01v8 w=5.8 l=2 ad=1.68 as=1.68 pd=12.2 ps=12.2 $ a third of XMDA; 5.8 um, not 5.3, because narrower nfets conduct less per um and the halves must balance

* Z MIRROR, alpha = 1
XMZP Z PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ copy of XMXP, so alpha rests on identical devices
XMZN Z DA VSS VSS sky130_fd_pr__nfet_01v8 w=5.8 l=2 ad=1.68 as=1.68 pd=12.2 ps=12.2 $ copy of XMXN

* WIRE LOADS (estimate, delete once drawn)
CWSN SN VSS 5f
CWFA FA VSS 5f
CWFB FB VSS 5f
CWDA DA VSS 10f
CWDB DB VSS 5f
CWPB PB VSS 10f
CWSP SP VSS 5f
.ends ccii1
