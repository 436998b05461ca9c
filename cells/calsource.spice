.subckt calsource VDD VSS CAL ICAL DRVP DRVN T VMID

* LOGIC DECODE
XMCP CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMCN CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMCOP CALON CALB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, drives one park gate
XMCON CALON CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, drives one park gate
XMDPP DRVPB DRVP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short, so the switch edges stay well under the pin's 10 ns
XMDPN DRVPB DRVP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device
XMDNP DRVNB DRVN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMDPP
XMDNN DRVNB DRVN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device

* SWITCH DRIVE
* PON and NON are high only while CAL and their drive pin are both high, so CAL low leaves T open
* whatever the drive pins do.
XMPOU PONM CALB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-up, upper
XMPOL PON DRVPB PONM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-up, lower
XMPOC PON CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
XMPOD PON DRVPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
XMPBP PONB PON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMDPP
XMPBN PONB PON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device
XMNOU NONM CALB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-up, upper
XMNOL NON DRVNB NONM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR pull-up, lower
XMNOC NON CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
XMNOD NON DRVNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
XMNBP NONB NON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMDPP
XMNBN NONB NON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum device

* ICAL DIODE AND PARKING
XMPD1 PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 fingers of 8: 256 um2, since the P and N copies' mismatch is the DC imbalance
XMPD2 PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 2 of 2
XMPS PD CALON ICAL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the ICAL path while CAL is low; an nfet, since a pfet there loses its gate drive to body effect
XMPK PD CALON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the pfet gates at VDD
XMNK NG CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks NG at VSS, and ND follows through its own diode

* SOURCE, +I_CAL
* Both pfet copies run into cascodes gated from ND, so their drains sit together about a VSG above
* ND whatever SP and NG do, and I+ and the copy behind I- see no DIBL difference.
XMPP1 SPC PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMPD1, ratio 1
XMPP2 SPC PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 2 of 2
XMPPC SP ND SPC VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, wide for the copies' headroom at ss, and its source still 0.3 V above T at ff

* SINK, -I_CAL
* The stacked diodes and the cascode hold XMNS1's drain at XMND1's.
XMPF1 FC PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMPD1 into the nfet diode
XMPF2 FC PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 2 of 2
XMPFC NG ND FC VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, copy of XMPPC
XMNC NG NG ND VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper diode, at the density of XMND
XMND1 ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 fingers of 8: 256 um2, as the pfets
XMND2 ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 2 of 2
XMNS1 SNC ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMND1, ratio 1
XMNS2 SNC ND VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ finger 2 of 2
XMNSC SN NG SNC VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, copy of XMNC

* STEERING
* Each current goes to T or to VMID, never off, so SP and SN stay at T's level between pulses.
* The half-width dummies on T take back the charge that the T switches put there.
XMSPT T PONB SP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, since it passes only I_CAL
XMSPM VMID PON SP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMSPT, so SP sees equal and opposite charge
XMSPD T PON T VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, half of XMSPT
XMSNT T NON SN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, since it passes only I_CAL
XMSNM VMID NONB SN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMSNT
XMSND T NONB T VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, half of XMSNT

* WIRE LOADS (estimate, delete once drawn)
CWCALB CALB VSS 3f
CWCALON CALON VSS 1f
CWDRVPB DRVPB VSS 2f
CWDRVNB DRVNB VSS 2f
CWPONM PONM VSS 0.5f
CWNONM NONM VSS 0.5f
CWPON PON VSS 3f
CWPONB PONB VSS 2f
CWNON NON VSS 3f
CWNONB NONB VSS 2f
CWPD PD VSS 20f
CWNG NG VSS 10f
CWND ND VSS 2f
CWSNC SNC VSS 2f
CWSPC SPC VSS 2f
CWFC FC VSS 2f
CWSP SP VSS 2f
CWSN SN VSS 2f
.ends calsource
