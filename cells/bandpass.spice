.subckt bandpass VDD VSS VMID IREF ITUNE RANGE Q1 Q0 EN MUTE CAL DRVP DRVN AZ STROBE DECISION T6 T5 T4 T3 T2 T1 T0 HALF IN OUT
XTRIM VDD VSS EN ITUNE ITRIM T6 T5 T4 T3 T2 T1 T0 HALF trim
XBIAS VDD VSS VMID IREF ITRIM RANGE Q1 Q0 EN IB1 IB2 IB3 ICAL ICMP VREF bias
XGYRATOR VDD VSS VMID VREF IN IB1 IB2 gyrator
XCCII3 VDD VSS VREF IN Z3 IB3 ccii
XMUTE VDD VSS MUTE Z3 OUT VMID mute

* SELF-TUNING
XCAL VDD VSS CAL ICAL DRVP DRVN IN VMID calsource
XCMP VDD VSS CAL ICMP IN VREF AZ STROBE DECISION comparator

* C2, 47.8 pF drawn, an estimated 50 pF with the source and the ports
XC2_0 IN VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_1 IN VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_2 IN VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_3 IN VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_4 IN VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_5 IN VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_6 IN VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_7 IN VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_8 IN VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_9 IN VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_10 IN VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XC2_11 IN VSS sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
.ends bandpass
