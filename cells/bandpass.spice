* Current-mode band-pass filter: gyrator tank, Q and output conveyor, bias

.subckt bandpass VDD VSS VMID IREF ITUNE RANGE Q1 Q0 IN OUT
XBIAS VDD VSS VMID IREF ITUNE RANGE Q1 Q0 IB1 IB2 IB3 VREF bias
XGYRATOR VDD VSS VMID VREF IN IB1 IB2 gyrator
XCCII3 VDD VSS VREF IN OUT IB3 ccii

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
