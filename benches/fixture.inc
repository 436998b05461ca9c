* Filter with its source and load, as every filter bench drives it
.include supplies.inc

* PREAMPLIFIER SOURCE IMPEDANCE
* The 10 MOhm returns to VMID, so the source draws no DC current from the tank.
RSOURCE IN VMID 10meg
CSOURCE IN 0 2p

* FILTER AND LOAD
XDUT VDD 0 VMID IREF ITUNE RANGE Q1 Q0 EN MUTE CAL DRVP DRVN AZ STROBE DECISION T6 T5 T4 T3 T2 T1 T0 HALF IN OUT bandpass
VOUT OUT OUTLOAD 0
RLOAD OUTLOAD VMID 100k
CLOAD OUTLOAD VMID 1p

* DECISION LOAD
* One flip-flop input of the tuner's synchroniser.
CDECISION DECISION 0 2f
