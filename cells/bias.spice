.subckt bias VDD VSS VMID IREF ITUNE RANGE Q1 Q0 EN IB1 IB2 IB3 ICAL ICMP VREF

* LOGIC DECODE
XMRP RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMRN RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMQ0P Q0B Q0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMQ0N Q0B Q0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMQ1P Q1B Q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMQ1N Q1B Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage

* ENABLE
* With EN low the trim sources nothing and the IREF pin is opened, so every leg below stops.
* The clamps park the mirror and cascode gates at their off rails, so no node drifts into conduction.
XMOT ITUNE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, long for low leakage while off
XMOV VCAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp
XMOP PCAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp
XMOB PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp
XMOI IREFD ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp
XMSI IREF EN IREFD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pin switch, a few mV at 100 nA

* TUNING REFERENCE DIODE
* One unit is ITUNE/64 and 1.5 um of width at l=4. Eight fingers halve every leg's current against
* four, so the conveyors' IB diodes run at half a unit.
XMT1 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 units of 64, near the output finger width
XMT2 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 units
XMT3 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 units
XMT4 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 units
XMT5 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 units
XMT6 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 units
XMT7 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 units
XMT8 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8 units

* LOW RANGE DIODES
* The switch sits on top of three times the reference fingers, so the output legs carry no switch.
* With RANGE high the copies pull their own drains to VSS and stop conducting.
XMSR ITUNE RANGEB LOWDRAIN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries 3/4 of 280 nA with a few mV drop
XML1 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML2 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML3 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML4 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML5 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML6 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML7 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML8 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML9 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML10 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML11 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML12 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML13 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML14 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML15 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML16 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML17 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML18 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML19 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML20 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML21 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML22 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML23 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1
XML24 LOWDRAIN ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XMT1

* CASCODE GATE
* Two stacked diodes at the output current density put every output bottom drain at the ITUNE voltage.
* Without the cascodes the 0.5 V drain difference to the reference adds 5 to 6% through DIBL, even at l=8.
XMVN PCAS ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 units, wide enough to track the reference
XMVP PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 1 at 2 units
XMVQ VCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 units charge the cascode gates in about 100 us
XMVU VCAS VCAS VSTACK VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cascode shape at 2 units
XMVL VSTACK VSTACK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bottom shape at 2 units

* IB1 AND IB2 LEGS
* IB1 is three fingers and IB2 four, all alike, so the 3:4 ratio rests on identical devices.
XMB1C IB1 VCAS B1BOT VSS sky130_fd_pr__nfet_01v8 w=20.25 l=2 ad=5.8725 as=5.8725 pd=41.08 ps=41.08 $ cascode, same W/L as its bottom
XMB11 B1BOT ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=4 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ 9 units, three fingers because CCII1 runs at K = 1/3
XMB12 B1BOT ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=4 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ IB1 finger 2 of 3
XMB13 B1BOT ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=4 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ IB1 finger 3 of 3
XMB2C IB2 VCAS B2BOT VSS sky130_fd_pr__nfet_01v8 w=27 l=2 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ cascode, same W/L as its bottom
XMB21 B2BOT ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=4 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ IB2 finger, alike to the IB1 fingers
XMB22 B2BOT ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=4 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ IB2 finger, alike to the IB1 fingers
XMB23 B2BOT ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=4 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ IB2 finger, alike to the IB1 fingers
XMB24 B2BOT ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=4 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ IB2 finger, alike to the IB1 fingers

* IB3 LEG AND Q CODE
* CCII3 is centred on the excess phase of the extracted gyrator, which takes 14.5 units for Q near 4.7,
* the middle of the Q window in 1/Q.
XMB3C IB3 VCAS B3BOT VSS sky130_fd_pr__nfet_01v8 w=7.875 l=2 ad=2.28375 as=2.28375 pd=16.33 ps=16.33 $ cascode, same W/L as its bottom
XMB3 B3BOT ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=15.75 l=4 ad=4.5675 as=4.5675 pd=32.08 ps=32.08 $ 10.5 units, always on
* Each code leg is a series stack of three reference fingers, so narrow and short devices stay out of the ratio.
* A stack of three 13.5 um fingers gives 11% more than 3 units, so the stacks use the 12 um finger.
XMS0 IB3 Q0B Q0LEG VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on while Q0 low
XMC0C Q0LEG VCAS Q0TOP VSS sky130_fd_pr__nfet_01v8 w=2.67 l=2 ad=0.774 as=0.774 pd=5.92 ps=5.92 $ cascode, same W/L as its stack
XMC0T Q0TOP ITUNE Q0MID VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4/3 of the reference finger, stack of three is 4 units
XMC0M Q0MID ITUNE Q0BOT VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ see XMC0T
XMC0B Q0BOT ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ see XMC0T
XMS1 IB3 Q1B Q1LEG VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on while Q1 low
XMC1C Q1LEG VCAS Q1TOP VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, same W/L as its two stacks
XMC1AT Q1TOP ITUNE Q1MIDA VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ reference finger, two stacks of three are 6 units
XMC1AM Q1MIDA ITUNE Q1BOTA VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ reference finger
XMC1AB Q1BOTA ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ reference finger
XMC1BT Q1TOP ITUNE Q1MIDB VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ reference finger, two stacks of three are 6 units
XMC1BM Q1MIDB ITUNE Q1BOTB VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ reference finger
XMC1BB Q1BOTB ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ reference finger

* CAL SOURCE AND COMPARATOR LEGS
* The calsource and the comparator open these drains while CAL is low.
XMKC ICAL VCAS KCBOT VSS sky130_fd_pr__nfet_01v8 w=2.7 l=2 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ cascode, same W/L as its bottom
XMKB KCBOT ITUNE VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=4 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ 3.6 units, IB2/10, so I_CAL follows ITUNE, the trim and RANGE; IB2/5 compressed the tank and moved the lock by 0.8%
XMCM ICMP IREFD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 1/10 of XMI, the comparator's 10 nA, fixed while ITUNE tunes

* REPLICA BIAS FROM IREF
XMI IREFD IREFD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 4 at 100 nA
XMIO PBIAS IREFD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/8 takes IREF/32
XMPD PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 1/2 at 3 nA
XMPO RGATE PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMPD
* Keep the replica wide: its gate sits near 1.42 V at ss, and XMPO needs 0.15 V to stay saturated.
XMRR RGATE RGATE VMID VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ W/L 20 at 3 nA, deep weak inversion

* VREF FILTER
* XCG holds XMRES's gate to its quiet end at 40 kHz. Left to the replica, the gate follows VMID
* through 12 Mohm, and the exponential turns that swing into VREF harmonics, 13 dB of HD3 at 70 C.
XMRES VMID RGATE VREF VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ replica copy, UT/I is about 8 Mohm
XCG RGATE VREF sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF; 1 pF to VMID or to VSS made HD3 worse
XC1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ three plates give about 4.1 pF for a 4 kHz corner
XC2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ see XC1
XC3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ see XC1

* WIRE LOADS (estimate, delete once drawn)
CWRANGEB RANGEB VSS 2f
CWQ0B Q0B VSS 2f
CWQ1B Q1B VSS 2f
CWLOWDRAIN LOWDRAIN VSS 20f
CWPCAS PCAS VSS 5f
CWVCAS VCAS VSS 20f
CWVSTACK VSTACK VSS 2f
CWB1BOT B1BOT VSS 5f
CWB2BOT B2BOT VSS 10f
CWB3BOT B3BOT VSS 5f
CWQ0LEG Q0LEG VSS 5f
CWQ0TOP Q0TOP VSS 5f
CWQ1LEG Q1LEG VSS 5f
CWQ1TOP Q1TOP VSS 5f
CWPBIAS PBIAS VSS 5f
CWRGATE RGATE VSS 10f
CWENB ENB VSS 2f
CWIREFD IREFD VSS 5f
CWKCBOT KCBOT VSS 5f
.ends bias
