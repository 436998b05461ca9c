.subckt comparator VDD VSS CAL ICMP T VREF AZ STROBE DECISION

* LOGIC DECODE
XMCALP CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMCALN CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMCATP CALON CALB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMCATN CALON CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMAZP AZB AZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMAZN AZB AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMAZTP AZON AZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMAZTN AZON AZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMSTP STROBEB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its threshold sets the sampling instant
XMSTN STROBEB STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its threshold sets the sampling instant
XMSTTP STROBEON STROBEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMSTTN STROBEON STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size

* AUTO-ZERO PHASES
* ZERO1 resets the input stage while AZ is high or CAL is low.
* ZERO2 resets the later stages and the latch, and is released at the falling edge of the
* first STROBE pulse after AZ falls, so that the stored levels include the sampling switch's
* charge and the stages' settling exactly as at every later decision. AZ must fall while STROBE is low.
XMZAP1 ZMID AZON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMZAP2 ZERO1B CALB ZMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMZAN1 ZERO1B AZON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMZAN2 ZERO1B CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMZIP ZERO1 ZERO1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMZIN ZERO1 ZERO1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
* master clears while STROBE is high
XMRMP1 MCLEARB STROBEON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMRMP2 MCLEARB ZERO1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMRMN1 MCLEARB STROBEON RMMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMRMN2 RMMID ZERO1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMRMIP MCLEAR MCLEARB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMRMIN MCLEAR MCLEARB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMMAP1 MAMID MCLEAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMMAP2 MASTER MASTERB MAMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMMAN1 MASTER MCLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMMAN2 MASTER MASTERB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMMBP1 MBMID ZERO1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMMBP2 MASTERB MASTER MBMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMMBN1 MASTERB ZERO1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMMBN2 MASTERB MASTER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
* slave clears once STROBE is low again
XMRSP1 SCLEARB MASTERB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMRSP2 SCLEARB STROBEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMRSN1 SCLEARB MASTERB RSMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMRSN2 RSMID STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMRSIP SCLEAR SCLEARB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMRSIN SCLEAR SCLEARB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMSAP1 SAMID SCLEAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMSAP2 ZERO2 ZERO2B SAMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMSAN1 ZERO2 SCLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMSAN2 ZERO2 ZERO2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMSBP1 SBMID ZERO1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMSBP2 ZERO2B ZERO2 SBMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMSBN1 ZERO2B ZERO1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMSBN2 ZERO2B ZERO2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size

* LATCH CLOCK
* Four inverters hold the latch back until ZERO2 has opened its switches.
XMD1P DEL1 STROBEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMD1N DEL1 STROBEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMD2P DEL2 DEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMD2N DEL2 DEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMD3P DEL3 DEL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMD3N DEL3 DEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMD4P DEL4 DEL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMD4N DEL4 DEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMLCP1 LATCHB DEL4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMLCP2 LATCHB CALON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMLCP3 LATCHB DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMLCN1 LATCHB DEL4 LCMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMLCN2 LCMID CALON LCMID2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMLCN3 LCMID2 DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size

* TRACK PHASE
* DONE is set by the latch's decision and cleared by STROBE. It returns the latch to reset at
* once, so that nothing switches in the latch while STROBE is high, in the strobe that completes
* the auto-zero as in every later one. The sampling switch and the equalizers close only after
* the decision and open at the rising edge of STROBE. CAL low holds them open, so that T carries
* the same load in normal operation as during the lock, and SAMPLE keeps the last rest level.
XMUNP1 UNDECIDED LATCHOUTA UNMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMUNP2 UNMID LATCHOUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMUNN1 UNDECIDED LATCHOUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMUNN2 UNDECIDED LATCHOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMDNP1 DONE UNDECIDED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMDNP2 DONE DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMDNN1 DONE UNDECIDED DNMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMDNN2 DNMID DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMDBP1 DONEB STROBEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMDBP2 DONEB DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMDBN1 DONEB STROBEB DBMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMDBN2 DBMID DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
* With CAL low and STROBE low the two NANDs are a plain latch, whose operating point can rest
* between its states and draw microamps; XMDNK holds DONE low then.
XMDNK DONE CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMTRP1 TRACKB STROBEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMTRP2 TRACKB DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMTRP3 TRACKB CALON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMTRN1 TRACKB STROBEB TRMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMTRN2 TRMID DONE TRMID2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMTRN3 TRMID2 CALON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMTIP TRACK TRACKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMTIN TRACK TRACKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
* The dummy turns on only after the switch is off, so it takes its charge from SAMPLE.
XMTDP TRACKOFF TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMTDN TRACKOFF TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size

* BIAS
* ICMP sinks 10 nA through the reference diode. One mirror unit is 10 nA.
XMREF PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, W/L 1/4 keeps it in weak inversion
XMICMP PBIAS CALON ICMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the ICMP path while CAL is low, nfet because PBIAS sits near 0.6 V at slow
XMPOFF PBIAS CALON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the mirror gates at VDD
XMNU NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit into the nfet diode
XMND NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 nA at W/L 8 puts NBIAS near 0.35 V, the bleed reference and the later stages' reset level
XMNOFF NBIAS CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the nfet gates at VSS

* SAMPLING SWITCH
* T is sampled at the rising edge of STROBE, so the stages' delay does not shift the sampling
* instant. The dummy takes most of the switch's charge, and the strobe that completes the
* auto-zero stores the rest. VREF is left unconnected: a capacitor on it would pull charge from
* the filter's reference at enable. T's rest level is stored against VSS, where C2 returns.
XMSAMP T TRACK SAMPLE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide enough to track T within 50 ns at slow
XMSDUM SAMPLE TRACKOFF SAMPLE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the switch, takes its charge on SAMPLE
XCA SAMPLE IN1A sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCB VSS IN1B sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* STAGE 1
* Output offset storage: each stage's offset is held on the coupling capacitors of the next
* stage, so only the latch's offset is left, divided by the gain of four stages (about 100).
* Each stage is a pfet pair on nfet diode loads with bleeds, gain about 3. The diode keeps 2 nA
* of the 10 nA in each side, four times the sigma of the pair and bleed mismatch.
* The inputs are reset to VSS, where the off switches see no junction bias, and sit on 1 pF,
* so their drift over a 15 ms hold is common to both. The later stages are reset to NBIAS, so
* their switches are off by 0.35 V.
XMT1A TAIL1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 2 units
XMT1B TAIL1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail finger 2 of 2
XMP1A OUT1A IN1A TAIL1 VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um2, sigma 1.5 mV, and about 40 fF on T through CA
XMP1B OUT1B IN1B TAIL1 VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches MP1A
XML1A OUT1A OUT1A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 nA diode
XML1B OUT1B OUT1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches ML1A
XMB1A OUT1A NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 8 nA bleed, 0.8 of MND
XMB1B OUT1B NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ matches MB1A
XMZ1A IN1A ZERO1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, as little junction and charge as possible
XMZ1B IN1B ZERO1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches MZ1A, so both inputs leak alike
XMQ1 OUT1A TRACK OUT1B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equalizer
XMK1A OUT1A CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
XMK1B OUT1B CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
XC2A OUT1A IN2A sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC2B OUT1B IN2B sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* STAGE 2
XMT2A TAIL2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 2 units
XMT2B TAIL2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail finger 2 of 2
XMP2A OUT2A IN2A TAIL2 VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as MP1A
XMP2B OUT2B IN2B TAIL2 VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches MP2A
XML2A OUT2A OUT2A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 nA diode
XML2B OUT2B OUT2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches ML2A
XMB2A OUT2A NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 8 nA bleed
XMB2B OUT2B NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ matches MB2A
XMZ2A IN2A ZERO2 NBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, as MZ1A
XMZ2B IN2B ZERO2 NBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches MZ2A
XMQ2 OUT2A TRACK OUT2B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equalizer
XMK2A OUT2A CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
XMK2B OUT2B CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
XC3A OUT2A IN3A sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC3B OUT2B IN3B sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* STAGE 3
XMT3A TAIL3 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 2 units
XMT3B TAIL3 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail finger 2 of 2
XMP3A OUT3A IN3A TAIL3 VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as MP1A
XMP3B OUT3B IN3B TAIL3 VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches MP3A
XML3A OUT3A OUT3A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 nA diode
XML3B OUT3B OUT3B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches ML3A
XMB3A OUT3A NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 8 nA bleed
XMB3B OUT3B NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ matches MB3A
XMZ3A IN3A ZERO2 NBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, as MZ1A
XMZ3B IN3B ZERO2 NBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches MZ3A
XMQ3 OUT3A TRACK OUT3B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equalizer
XMK3A OUT3A CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
XMK3B OUT3B CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
XC4A OUT3A IN4A sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XC4B OUT3B IN4B sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* STAGE 4
XMT4A TAIL4 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 2 units
XMT4B TAIL4 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail finger 2 of 2
XMP4A OUT4A IN4A TAIL4 VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as MP1A
XMP4B OUT4B IN4B TAIL4 VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches MP4A
XML4A OUT4A OUT4A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 nA diode
XML4B OUT4B OUT4B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches ML4A
XMB4A OUT4A NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 8 nA bleed
XMB4B OUT4B NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ matches MB4A
XMZ4A IN4A ZERO2 NBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, as MZ1A
XMZ4B IN4B ZERO2 NBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches MZ4A
XMQ4 OUT4A TRACK OUT4B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equalizer
XMK4A OUT4A CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
XMK4B OUT4B CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park
XCLA OUT4A INLA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCLB OUT4B INLB sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* LATCH
* Strong-arm latch with pfet inputs at NBIAS. It draws current only while it decides.
XMZLA INLA ZERO2 NBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, as MZ1A
XMZLB INLB ZERO2 NBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches MZLA
XMLT LTAIL LATCHB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clocked tail
XMLIA LXA INLA LTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sigma 1.5 mV, divided by about 100 of the stages' gain
XMLIB LXB INLB LTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches MLIA
XMLPA LATCHOUTA LATCHOUTB LXA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled
XMLPB LATCHOUTB LATCHOUTA LXB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled
XMLNA LATCHOUTA LATCHOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled
XMLNB LATCHOUTB LATCHOUTA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled
XMLRA LATCHOUTA LATCHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XMLRB LATCHOUTB LATCHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XMLRXA LXA LATCHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XMLRXB LXB LATCHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset

* DECISION HOLD
XMHAP1 HAMID LATCHOUTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMHAP2 HAMID2 CALB HAMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMHAP3 HELD HELDB HAMID2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMHAN1 HELD LATCHOUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMHAN2 HELD CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMHAN3 HELD HELDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMHBP1 HBMID LATCHOUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMHBP2 HELDB HELD HBMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMHBN1 HELDB LATCHOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMHBN2 HELDB HELD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
XMOUTP DECISION HELDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the tuner's flip-flop
XMOUTN DECISION HELDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the tuner's flip-flop

* WIRE LOADS (estimate, delete once drawn)
CWSAMPLE SAMPLE VSS 5f
CWIN1A IN1A VSS 10f
CWIN1B IN1B VSS 10f
CWOUT1A OUT1A VSS 5f
CWOUT1B OUT1B VSS 5f
CWIN2A IN2A VSS 3f
CWIN2B IN2B VSS 3f
CWOUT2A OUT2A VSS 5f
CWOUT2B OUT2B VSS 5f
CWIN3A IN3A VSS 3f
CWIN3B IN3B VSS 3f
CWOUT3A OUT3A VSS 5f
CWOUT3B OUT3B VSS 5f
CWIN4A IN4A VSS 3f
CWIN4B IN4B VSS 3f
CWOUT4A OUT4A VSS 5f
CWOUT4B OUT4B VSS 5f
CWINLA INLA VSS 3f
CWINLB INLB VSS 3f
CWPBIAS PBIAS VSS 10f
CWNBIAS NBIAS VSS 10f
CWTRACK TRACK VSS 5f
CWTRACKOFF TRACKOFF VSS 5f
CWLATCHB LATCHB VSS 5f
CWDEL2 DEL2 VSS 5f
CWDEL4 DEL4 VSS 5f
CWMASTER MASTER VSS 2f
CWMASTERB MASTERB VSS 2f
CWZERO1 ZERO1 VSS 5f
CWZERO2 ZERO2 VSS 5f
CWZERO2B ZERO2B VSS 2f
CWHELD HELD VSS 2f
CWHELDB HELDB VSS 2f
CWLATCHOUTA LATCHOUTA VSS 2f
CWLATCHOUTB LATCHOUTB VSS 2f
CWDONE DONE VSS 2f
CWDONEB DONEB VSS 2f
.ends comparator
