* Supply, references and logic pins shared by every bench

* SUPPLY, MID-RAIL, REFERENCES
* A power-up bench sets vdd_start=0 and a ramp, with the logic pins following it.
.param itune_scale=1 vdd_start={vdd} vdd_ramp=10u rmid=10k
VDD VDD 0 dc {vdd} pwl(0 {vdd_start} {vdd_ramp} {vdd})
VMIDSRC VMIDSRC 0 {vmid}
RMID VMIDSRC VMID {rmid}
IIREF VDD IREF 100n
IITUNE VDD ITUNE {100n*itune_scale}

.include pins.inc
