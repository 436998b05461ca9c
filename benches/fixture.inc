* Filter with its source and load, as every filter bench drives it
.include supplies.inc

* PREAMPLIFIER SOURCE IMPEDANCE
* The 10 MOhm returns to VMID, so the source draws no DC current from the tank.
RSOURCE IN VMID 10meg
CSOURCE IN 0 2p

* FILTER AND LOAD
XDUT VDD 0 VMID IREF ITUNE RANGE Q1 Q0 IN OUT bandpass
VOUT OUT OUTLOAD 0
RLOAD OUTLOAD VMID 100k
CLOAD OUTLOAD VMID 1p
