* Bias as the filter wires it, for benches that place the conveyors themselves
* The trim is left out and ITUNE feeds the bias directly. At code 55 the trim's scale is within
* 0.3% of 1, and its start-up boosts send every point of a DC sweep through gmin stepping.
XBIAS VDD 0 VMID IREF ITUNE RANGE Q1 Q0 EN IB1 IB2 IB3 ICAL ICMP VREF bias
