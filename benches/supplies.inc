* Supply, references and logic pins shared by every bench

* SUPPLY, MID-RAIL, REFERENCES
* A power-up bench sets vdd_start=0 and a ramp, with the logic pins following it.
.param itune_scale=1 range_level={vdd} q1_level={vdd} q0_level=0
.param vdd_start={vdd} vdd_ramp=10u logic_edge=1u rmid=10k
VDD VDD 0 dc {vdd} pwl(0 {vdd_start} {vdd_ramp} {vdd})
VMIDSRC VMIDSRC 0 {vmid}
RMID VMIDSRC VMID {rmid}
IIREF VDD IREF 100n
IITUNE VDD ITUNE {100n*itune_scale}

* LOGIC PINS
VRANGE RANGEDRV 0 dc {range_level} pwl(0 0 {logic_edge} {range_level})
RRANGE RANGEDRV RANGE 1k
VQ1 Q1DRV 0 dc {q1_level} pwl(0 0 {logic_edge} {q1_level})
RQ1 Q1DRV Q1 1k
VQ0 Q0DRV 0 dc {q0_level} pwl(0 0 {logic_edge} {q0_level})
RQ0 Q0DRV Q0 1k
