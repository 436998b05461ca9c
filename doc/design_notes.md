# Design notes

Each design failure met on the way, with its cause and the fix. Figures name the run that showed them.

## Conveyor

- **Q of 12.8 at the first AC run** (whole filter at typical, CCII3 at the planned 150 nA tail, a behavioural stand-in for the bias). The gyrator's excess phase was 0.226 rad, not the 0.1 rad of the budget. A single-conveyor AC run at 40 kHz showed where it comes from: the Rx of CCII1 (112 nA tail) is inductive by 0.150 rad and its current gain lags by 0.023 rad, while CCII2 (450 nA tail) adds 0.046 and 0.007 rad. The inner nodes of the folded summing path (FA, FB, DA, DB, PB) each sit near Rx and carry 0.1 to 0.4 pF of gate area sized for matching. We kept the areas and centred Q on the measured phase instead: CCII3 now runs at 21 units of ITUNE/32 (about 260 nA of tail), which gave Q = 5.3 and then 4.6 once C1 was enlarged.
- **Tail switch without headroom at the slow corner.** A pfet switch referenced below VMID would need more than the 0.72 V left at 1.62 V. The tail is now an nfet sink under the N pair, and an nfet diverter on the N sources, gated about 0.15 V above the pair's VGS, sends it to the P pair through a pfet mirror only at low common mode.
- **N pair stops following near VDD.** With diode loads the N-pair drains sit 0.8 to 0.95 V below VDD. The pair is folded onto pfet sources about 0.15 V below VDD, with pfet cascodes into the summing diodes. The follow bench then showed 18 to 29 mV of worst Y-to-X error from 0.1 V to VDD - 0.1 V at the three corners (bias block stand-in).

## Bias

- **Mirror outputs 6% high** (IB2/IB1 = 3.965). DIBL from the reference drain at 0.40 V against IB pins at 0.86 to 0.93 V, still 5.3% at l = 8. Fixed with output cascodes whose gate comes from two stacked diodes at the output density, so each output drain sits at the ITUNE voltage.
- **Cascodes gated from ITUNE** left about 28 mV across the output devices and still gave +4% through DIBL in the short cascodes. Fixed as above.
- **Code legs 6% low** with 4.5 um wide devices, from the narrow-width threshold shift. Fixed with series stacks of full-width fingers.
- **Stacks of three 13.5 um fingers 11% high**, because longer devices conduct more than their W/L says in these models. The stacks now use the 12 um reference finger and land within 0.5%. This is a fit to the models and must be rechecked after layout.
- **Cascode-bias leg at half its current** with a 1.5 um wide device, leaving the cascode gate 60 mV low. Widened to 3 um.
- **Duplicate instance name** (two XMB2C) stopped ngspice with "device already exists". Renamed.
- **VREF corner at 3.4 kHz** with 28 um plates. Now three 26 um plates, 3.97 kHz at typical.
- **pfet replica for the VREF resistor rejected**: at 3 nA its |VGS| of 0.73 to 0.87 V would put its gate near VSS. The nfet replica at W/L 20 sits at 1.42 V at the slow corner and leaves 0.2 V across its pfet source.

## Benches

- **Peak search failed in half the mismatch samples** of the centre bench: `meas ... when gain=peak` only hits where the interpolated curve crosses its own sampled maximum. The centre frequency is now the zero of the slope of the magnitude.
- **`dc vy 0.1 {vdd-0.1}` in a control block** is a syntax error, because braces are not expanded there. The sweep is a `.dc` card in the netlist, rerun with `run` after each `alter`.
