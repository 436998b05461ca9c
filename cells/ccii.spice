.subckt ccii VDD VSS Y X Z IB

* BIAS FROM IB
* One unit carries I_T/4, and the IB diode half a unit, so that the bias legs cost half as much.
XMBP BPD IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half a unit, 160 um2 because its mismatch goes straight into I_T
XMBL BLD IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of XMBP: half a unit into the nfet reference, which the tail's eight fingers take back to I_T
XMBN BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 160 um2 for tail matching, one tail finger at half a unit
XMKP IB CP BPD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode of the IB diode, so XMBP's drain sits where XMBL's does
XMKL BN CP BLD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of XMKP, holds XMBL's drain off VDD

* N PAIR AND TAIL
XMTN_1 SN BN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 fingers of 20 on XMBN's half unit: I_T sets Rx, DC only so area is free
XMTN_2 SN BN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger 2 of 8
XMTN_3 SN BN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger 3 of 8
XMTN_4 SN BN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger 4 of 8
XMTN_5 SN BN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger 5 of 8
XMTN_6 SN BN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger 6 of 8
XMTN_7 SN BN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger 7 of 8
XMTN_8 SN BN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ finger 8 of 8
XMN1_1 FA Y SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4 fingers of 5: W/L 20 keeps 2x ITUNE of CCII2 in weak inversion
XMN1_2 FA Y SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 2 of 4
XMN1_3 FA Y SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 3 of 4
XMN1_4 FA Y SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 4 of 4
XMN2_1 FB X SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4 fingers of 5: matches XMN1
XMN2_2 FB X SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 2 of 4
XMN2_3 FB X SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 3 of 4
XMN2_4 FB X SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 4 of 4

* TAIL DIVERTER TO THE P PAIR
* The N pair keeps the whole tail while Y and X stay above VREFL. Below it the diverter takes
* the tail and the P pair conducts, so no pfet needs headroom at mid-rail.
XMRB RL IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter unit
XMRL RL RL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L 1/8 at 1/16 of I_T: VREFL 0.49 to 0.56 V across the corners, 0.3 V or more below mid-rail
XMDV PT RL SN VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as one pair device
XMPD_1 PT PT VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 fingers of 10: DC only
XMPD_2 PT PT VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 2 of 2
XMPT_1 SP PT VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 fingers of 10: copies XMPD, 1:1
XMPT_2 SP PT VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 2 of 2

* P PAIR
XMP1_1 DA Y SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 fingers of 10: off at mid-rail, takes over near VSS
XMP1_2 DA Y SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 2 of 4
XMP1_3 DA Y SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 3 of 4
XMP1_4 DA Y SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 4 of 4
XMP2_1 DB X SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 fingers of 10: matches XMP1
XMP2_2 DB X SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 2 of 4
XMP2_3 DB X SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 3 of 4
XMP2_4 DB X SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 4 of 4

* FOLDED SUMMING
* The N pair drains sit near VDD, so the N pair follows up to the rail.
XMFA_1 FA IB VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=4 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ 4 fingers of 17.5: I_S = I_T, 12% under the diode's W/L because l=4 conducts more than the cascoded l=8 diode; half the diode's length keeps the drain load on FA small; only 0.10 V of drain headroom at slow
XMFA_2 FA IB VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=4 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ finger 2 of 4
XMFA_3 FA IB VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=4 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ finger 3 of 4
XMFA_4 FA IB VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=4 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ finger 4 of 4
XMFB_1 FB IB VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=4 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ 4 fingers of 17.5: matches XMFA
XMFB_2 FB IB VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=4 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ finger 2 of 4
XMFB_3 FB IB VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=4 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ finger 3 of 4
XMFB_4 FB IB VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=4 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ finger 4 of 4
* Two 10 um devices in series stand for one 20 um device, whose model bin is broken at ss.
XMCB CP CP CM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 120 times the cascode density, leaves about 0.13 V on the fold sources
XMCT CM CP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ upper half of the stack
XMCS CP RL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copies the VREFL leg
XMCA_1 DA CP FA VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 fingers of 10: cascode, low impedance at FA
XMCA_2 DA CP FA VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 2 of 2
XMCC_1 DB CP FB VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 fingers of 10: matches XMCA
XMCC_2 DB CP FB VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 2 of 2

* SUMMING DIODES
XMDA_1 DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 fingers of 8: 32 um2 for the X and Z mirror match
XMDA_2 DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 2 of 2
XMDB_1 DB DB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 fingers of 8: matches XMDA
XMDB_2 DB DB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 2 of 2
XMDC_1 DCD DB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 fingers of 8: turns DB up into a pfet gate
XMDC_2 DCD DB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 2 of 2
XMKD_1 PB KG DCD VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 fingers of 8: copy of XMDC, holds its drain at DB's voltage
XMKD_2 PB KG DCD VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 2 of 2
XMGP KG IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter unit for the XMKD gate
XMGU KG KG KM VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ at the density of XMKD
XMGL KM KM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ at the density of XMDB, so XMKD's source sits at DB
XMPB_1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 fingers of 8: 64 um2 for pfet match
XMPB_2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 2 of 4
XMPB_3 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 3 of 4
XMPB_4 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 4 of 4

* CLASS-AB X STAGE, K = 1
XMXP_1 X PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 fingers of 8: copy of XMPB, sets K of the source half
XMXP_2 X PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 2 of 4
XMXP_3 X PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 3 of 4
XMXP_4 X PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 4 of 4
XMXN_1 X DA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 fingers of 8: copy of XMDA, sets K of the sink half
XMXN_2 X DA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 2 of 2

* Z MIRROR, alpha = 1
XMZP_1 ZPD PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 fingers of 8: copy of XMXP, so alpha rests on identical devices; its cascode leaves alpha about 1% low
XMZP_2 ZPD PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 2 of 4
XMZP_3 ZPD PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 3 of 4
XMZP_4 ZPD PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 4 of 4
XMKZ_1 Z CP ZPD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 fingers of 10: cascode at the density of XMCA, holds XMZP's drain off VDD while Z swings millivolts
XMKZ_2 Z CP ZPD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ finger 2 of 2
XMZN_1 Z DA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 fingers of 8: copy of XMXN
XMZN_2 Z DA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 2 of 2

* DUMMIES
* Shorted fingers at the ends of the pair and mirror islands, on the island's own diffusion.
XMYN_1 SN VSS SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ N pair ends, as a pair finger
XMYN_2 SN VSS SN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ see XMYN_1
XMYK_1 PB VSS PB VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ XMKD island ends, as an XMKD finger
XMYK_2 PB VSS PB VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ see XMYK_1
XMYP_1 SP VDD SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ P pair ends, as a pair finger
XMYP_2 SP VDD SP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ see XMYP_1

.ends ccii
