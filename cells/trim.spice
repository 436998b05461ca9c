* Written by cells/trim.py, which types out the regular finger lists; edit the script, not this file.
.subckt trim VDD VSS EN IIN IOUT T6 T5 T4 T3 T2 T1 T0 HALF

* LOGIC DECODE
XMENBP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMENBN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMENHP ENH ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMENHN ENH ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT6BP T6B T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT6BN T6B T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT6HP T6H T6B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT6HN T6H T6B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT5BP T5B T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT5BN T5B T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT5HP T5H T5B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT5HN T5H T5B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT4BP T4B T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT4BN T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT4HP T4H T4B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT4HN T4H T4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT3BP T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT3BN T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT3HP T3H T3B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT3HN T3H T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT2BP T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT2BN T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT2HP T2H T2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT2HN T2H T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT1BP T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT1BN T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT1HP T1H T1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT1HN T1H T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT0BP T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT0BN T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT0HP T0H T0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMT0HN T0H T0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, small and low leakage
XMHBP HALFB HALF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during each step, small and low leakage
XMHBN HALFB HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during each step, small and low leakage
XMHHP HALFH HALFB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during each step, small and low leakage
XMHHN HALFH HALFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static during each step, small and low leakage

* INPUT SWITCH
* The pfet carries the pin at slow and low supply, where INTOP sits near 1.05 V.
XMSWN IIN ENH INTOP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the pin with EN low
XMSWP IIN ENB INTOP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at 200 nA

* INPUT DIODE
* The top device sets the cascode gates, so every copy's bottom drain sits at INGATE.
XMIT INTOP INTOP INGATE VSS sky130_fd_pr__nfet_01v8 w=23 l=2 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ W/L 11.5 at ITUNE, the density of every cascode
XMI1 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger, 80 um2 for 0.9% sigma at 24 gm/I
XMI2 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 2 of 23
XMI3 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 3 of 23
XMI4 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 4 of 23
XMI5 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 5 of 23
XMI6 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 6 of 23
XMI7 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 7 of 23
XMI8 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 8 of 23
XMI9 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 9 of 23
XMI10 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 10 of 23
XMI11 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 11 of 23
XMI12 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 12 of 23
XMI13 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 13 of 23
XMI14 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 14 of 23
XMI15 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 15 of 23
XMI16 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 16 of 23
XMI17 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 17 of 23
XMI18 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 18 of 23
XMI19 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 19 of 23
XMI20 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 20 of 23
XMI21 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 21 of 23
XMI22 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 22 of 23
XMI23 INGATE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 23 of 23

* FIXED PART
* Four of the 23 input fingers give 0.174 ITUNE, which the output mirror takes to a scale of 0.70.
XMF1 FIXBOT INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger, alike to the input
XMF2 FIXBOT INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 2 of 4
XMF3 FIXBOT INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 3 of 4
XMF4 FIXBOT INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger 4 of 4
XMFC OUTGATE INTOP FIXBOT VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, W/L of XMIT times 4/23

* CODE REFERENCE
* The DAC runs at 0.136 nA a step, too sparse for fingers alike to the input, so a second
* mirror feeds its own reference. Every ratio stays between fingers of one shape, because
* shapes of different W or L drift apart by 8% from 0 to 70 C.
XMC1 COPYBOT INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ A finger, ITUNE/23
XMCC COPYGATE INTOP COPYBOT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, W/L of XMIT over 23
XMPD1 COPYGATE COPYGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet finger, 1.1 nA each
XMPD2 COPYGATE COPYGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet diode finger 2 of 4
XMPD3 COPYGATE COPYGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet diode finger 3 of 4
XMPD4 COPYGATE COPYGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet diode finger 4 of 4
XMPC1 REFTOP COPYGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 of 4 fingers give the reference 0.75 ITUNE/23
XMPC2 REFTOP COPYGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet copy finger 2 of 3
XMPC3 REFTOP COPYGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet copy finger 3 of 3
XMRT REFTOP REFTOP REFGATE VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ W/L 0.75 at the reference current
XMR1 REFGATE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B finger, 2 steps each
XMR2 REFGATE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B finger 2 of 12
XMR3 REFGATE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B finger 3 of 12
XMR4 REFGATE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B finger 4 of 12
XMR5 REFGATE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B finger 5 of 12
XMR6 REFGATE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B finger 6 of 12
XMR7 REFGATE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B finger 7 of 12
XMR8 REFGATE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B finger 8 of 12
XMR9 REFGATE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B finger 9 of 12
XMR10 REFGATE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B finger 10 of 12
XMR11 REFGATE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B finger 11 of 12
XMR12 REFGATE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B finger 12 of 12

* CODE DAC
* Plain binary on 2-step B fingers of 40 um2 (1.3% sigma). A thermometer top would not help,
* because the 1% step limit at low codes makes the bit 4 and bit 5 carries as demanding as
* the MSB carry. Each bit steers to the output or to the dump, so the gates stay still and
* the off bits leak nothing into the reference.
XMD0A B0BOT REFGATE B0MID VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 0, a stack of two B fingers, about 1.1 steps
XMD0B B0MID REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ see XMD0A
XMD1_1 B1BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 1, 1 B finger
XMD2_1 B2BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 2, 2 B fingers
XMD2_2 B2BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 2 finger 2 of 2
XMD3_1 B3BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3, 4 B fingers
XMD3_2 B3BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3 finger 2 of 4
XMD3_3 B3BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3 finger 3 of 4
XMD3_4 B3BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3 finger 4 of 4
XMD4_1 B4BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4, 8 B fingers
XMD4_2 B4BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 finger 2 of 8
XMD4_3 B4BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 finger 3 of 8
XMD4_4 B4BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 finger 4 of 8
XMD4_5 B4BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 finger 5 of 8
XMD4_6 B4BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 finger 6 of 8
XMD4_7 B4BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 finger 7 of 8
XMD4_8 B4BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 finger 8 of 8
XMD5_1 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5, 16 B fingers
XMD5_2 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 2 of 16
XMD5_3 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 3 of 16
XMD5_4 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 4 of 16
XMD5_5 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 5 of 16
XMD5_6 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 6 of 16
XMD5_7 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 7 of 16
XMD5_8 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 8 of 16
XMD5_9 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 9 of 16
XMD5_10 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 10 of 16
XMD5_11 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 11 of 16
XMD5_12 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 12 of 16
XMD5_13 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 13 of 16
XMD5_14 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 14 of 16
XMD5_15 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 15 of 16
XMD5_16 B5BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5 finger 16 of 16
XMD6_1 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6, 32 B fingers
XMD6_2 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 2 of 32
XMD6_3 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 3 of 32
XMD6_4 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 4 of 32
XMD6_5 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 5 of 32
XMD6_6 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 6 of 32
XMD6_7 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 7 of 32
XMD6_8 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 8 of 32
XMD6_9 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 9 of 32
XMD6_10 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 10 of 32
XMD6_11 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 11 of 32
XMD6_12 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 12 of 32
XMD6_13 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 13 of 32
XMD6_14 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 14 of 32
XMD6_15 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 15 of 32
XMD6_16 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 16 of 32
XMD6_17 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 17 of 32
XMD6_18 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 18 of 32
XMD6_19 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 19 of 32
XMD6_20 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 20 of 32
XMD6_21 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 21 of 32
XMD6_22 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 22 of 32
XMD6_23 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 23 of 32
XMD6_24 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 24 of 32
XMD6_25 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 25 of 32
XMD6_26 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 26 of 32
XMD6_27 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 27 of 32
XMD6_28 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 28 of 32
XMD6_29 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 29 of 32
XMD6_30 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 30 of 32
XMD6_31 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 31 of 32
XMD6_32 B6BOT REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 6 finger 32 of 32
* The half step is on at every code and is steered away during a search, so that the search
* ends on the code nearest its target rather than the one below.
XMDHA BHBOT REFGATE BHMID VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half step, a stack of two half B fingers
XMDHB BHMID REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMDHA

* STEERING
XMS6O DACBOT T6H B6BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no drop at 9 nA
XMS6D DUMP T6B B6BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, alike to XMS6O
XMS5O DACBOT T5H B5BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMS6O
XMS5D DUMP T5B B5BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMS6D
XMS4O DACBOT T4H B4BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMS6O
XMS4D DUMP T4B B4BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMS6D
XMS3O DACBOT T3H B3BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMS6O
XMS3D DUMP T3B B3BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMS6D
XMS2O DACBOT T2H B2BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMS6O
XMS2D DUMP T2B B2BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMS6D
XMS1O DACBOT T1H B1BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMS6O
XMS1D DUMP T1B B1BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMS6D
XMS0O DACBOT T0H B0BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMS6O
XMS0D DUMP T0B B0BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMS6D
XMSHO DACBOT HALFB BHBOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMS6O
XMSHD DUMP HALFH BHBOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMS6D
* Both cascodes are sized for half the code current. Away from mid-code the two drains part by
* up to about 0.2 V, which bends the law smoothly but moves no single step.
XMDC OUTGATE REFTOP DACBOT VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, W/L of XMRT times 64/24
XMDD VDD REFTOP DUMP VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMDC

* OUTPUT MIRROR
* 1:4, so the DAC costs a quarter of what it delivers.
XMPO1 OUTGATE OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet finger at 6.25 nA, 1.1% sigma at 17 gm/I
XMPO2 OUTGATE OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet diode finger 2 of 4
XMPO3 OUTGATE OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet diode finger 3 of 4
XMPO4 OUTGATE OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet diode finger 4 of 4
XMPQ1 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ alike to XMPO1
XMPQ2 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 2 of 16
XMPQ3 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 3 of 16
XMPQ4 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 4 of 16
XMPQ5 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 5 of 16
XMPQ6 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 6 of 16
XMPQ7 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 7 of 16
XMPQ8 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 8 of 16
XMPQ9 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 9 of 16
XMPQ10 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 10 of 16
XMPQ11 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 11 of 16
XMPQ12 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 12 of 16
XMPQ13 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 13 of 16
XMPQ14 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 14 of 16
XMPQ15 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 15 of 16
XMPQ16 IOUT OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output finger 16 of 16

* START-UP
* REFGATE carries about 80 fingers on 3.3 nA and would take 1.5 ms to rise on its own. Each boost
* compares a sense finger on a slow gate with a current from the faster side and amplifies the
* shortfall, so it fades near the operating point. Each stops a little short of it, because an
* overshoot on REFGATE decays as slowly as the gate used to rise.
* REFERENCE BOOST
XMBA RSENSE COPYGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ alike to XMPC1, a third of the reference
XMBS1 RSENSE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B finger, four sink what XMBA sources at the reference density
XMBS2 RSENSE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense finger 2 of 4
XMBS3 RSENSE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense finger 3 of 4
XMBS4 RSENSE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense finger 4 of 4
XMBSM RSENSE REFGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 6% more sink, so the boost ends about 2 mV low
XMBD RSENSE RSENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the shortfall; small, for a fast sense node
XMBO1 BOOSTG RSENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies of XMBD, units because w sets the ratio poorly here
XMBO2 BOOSTG RSENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMBO1
XMBO3 BOOSTG RSENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMBO1
XMBO4 BOOSTG RSENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMBO1
XMBO5 BOOSTG RSENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMBO1
XMBO6 BOOSTG RSENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMBO1
* The bleed holds BOOSTG at VDD against the leakage of XMBO, which XMBQ would otherwise
* copy into REFGATE.
XMBL1 BLEED1 COPYGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bleed, a stack of four near 0.07 nA
XMBL2 BLEED2 COPYGATE BLEED1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMBL1
XMBL3 BLEED3 COPYGATE BLEED2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMBL1
XMBL4 BOOSTG COPYGATE BLEED3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMBL1
XMBP BOOSTG BOOSTG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet diode
XMBQ1 REFGATE BOOSTG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 24 times the shortfall, about 25 nA at most
XMBQ2 REFGATE BOOSTG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMBQ1
XMBQ3 REFGATE BOOSTG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMBQ1
XMBQ4 REFGATE BOOSTG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMBQ1

* COPYGATE BOOST
* The boost ends about 50 mV above the operating point, because an undershoot here would overdrive REFGATE.
XMCS1 CSENSE COPYGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense finger, alike to the COPYGATE fingers
XMCS2 CSENSE COPYGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ see XMCS1
XMCN CSENSE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.55 nA, a quarter of what the sense fingers carry once settled
XMCD CSENSE CSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the shortfall
XMCO1 CBOOST CSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies of the shortfall
XMCO2 CBOOST CSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMCO1
XMCO3 CBOOST CSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMCO1
XMCO4 CBOOST CSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMCO1
XMCE CBOOST CBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet diode
XMCL CBOOST INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bleed, holds the sinks off once settled
XMCF1 COPYGATE CBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls COPYGATE down, l=1 for low leakage
XMCF2 COPYGATE CBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMCF1
XMCF3 COPYGATE CBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMCF1
XMCF4 COPYGATE CBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMCF1
XMCF5 COPYGATE CBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMCF1
XMCF6 COPYGATE CBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMCF1
XMCF7 COPYGATE CBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMCF1
XMCF8 COPYGATE CBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMCF1

* OUTGATE BOOST
* An undershoot here only costs a few us, so the margin is set for code 0 alone.
XMOS1 OSENSE OUTGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense finger, alike to the OUTGATE fingers
XMON OSENSE INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.1 nA, a quarter of an output finger at code 0
XMOD OSENSE OSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the shortfall
XMOO1 OBOOST OSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies of the shortfall
XMOO2 OBOOST OSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMOO1
XMOO3 OBOOST OSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMOO1
XMOO4 OBOOST OSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMOO1
XMOO5 OBOOST OSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMOO1
XMOO6 OBOOST OSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMOO1
XMOO7 OBOOST OSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMOO1
XMOO8 OBOOST OSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMOO1
XMOE OBOOST OBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet diode
XMOL OBOOST INGATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bleed, holds the sinks off once settled
XMOF1 OUTGATE OBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls OUTGATE down, l=1 for low leakage
XMOF2 OUTGATE OBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMOF1
XMOF3 OUTGATE OBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMOF1
XMOF4 OUTGATE OBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMOF1
XMOF5 OUTGATE OBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMOF1
XMOF6 OUTGATE OBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMOF1
XMOF7 OUTGATE OBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMOF1
XMOF8 OUTGATE OBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see XMOF1

* PARKING
* With EN low every gate is held off. The reference pulldowns are long so that they leak
* little into the 3 nA reference at 70 C.
XMKT INTOP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, static
XMKG INGATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, static
XMKR REFTOP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
XMKS REFGATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
XMKC COPYGATE ENH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
XMKO OUTGATE ENH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, static
XMKRS RSENSE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, static
XMKCS CSENSE ENH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, static
XMKCB CBOOST ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, static
XMKOS OSENSE ENH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, static
XMKOB OBOOST ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, static

* WIRE LOADS (estimate, delete once drawn)
CWENB ENB VSS 5f
CWENH ENH VSS 5f
CWT6B T6B VSS 2f
CWT6H T6H VSS 2f
CWT5B T5B VSS 2f
CWT5H T5H VSS 2f
CWT4B T4B VSS 2f
CWT4H T4H VSS 2f
CWT3B T3B VSS 2f
CWT3H T3H VSS 2f
CWT2B T2B VSS 2f
CWT2H T2H VSS 2f
CWT1B T1B VSS 2f
CWT1H T1H VSS 2f
CWT0B T0B VSS 2f
CWT0H T0H VSS 2f
CWHALFB HALFB VSS 2f
CWHALFH HALFH VSS 2f
CWINTOP INTOP VSS 10f
CWINGATE INGATE VSS 40f
CWFIXBOT FIXBOT VSS 5f
CWCOPYBOT COPYBOT VSS 2f
CWCOPYGATE COPYGATE VSS 10f
CWREFTOP REFTOP VSS 5f
CWREFGATE REFGATE VSS 40f
CWB0MID B0MID VSS 2f
CWB6BOT B6BOT VSS 32f
CWB5BOT B5BOT VSS 16f
CWB4BOT B4BOT VSS 8f
CWB3BOT B3BOT VSS 4f
CWB2BOT B2BOT VSS 2f
CWB1BOT B1BOT VSS 2f
CWB0BOT B0BOT VSS 2f
CWBHBOT BHBOT VSS 2f
CWBHMID BHMID VSS 1f
CWDACBOT DACBOT VSS 20f
CWDUMP DUMP VSS 20f
CWOUTGATE OUTGATE VSS 30f
CWRSENSE RSENSE VSS 3f
CWBOOSTG BOOSTG VSS 3f
CWBLEED1 BLEED1 VSS 1f
CWBLEED2 BLEED2 VSS 1f
CWBLEED3 BLEED3 VSS 1f
CWCSENSE CSENSE VSS 3f
CWCBOOST CBOOST VSS 3f
CWOSENSE OSENSE VSS 3f
CWOBOOST OBOOST VSS 3f
.ends trim
