# Design notes

Each design failure met on the way, with its cause and the fix. Figures name the run that showed them.

## Conveyor

- **Q of 12.8 at the first AC run** (whole filter at typical, CCII3 at the planned 150 nA tail, a behavioural stand-in for the bias). The gyrator's excess phase was 0.226 rad, not the 0.1 rad of the budget. A single-conveyor AC run at 40 kHz showed where it comes from: the Rx of CCII1 (112 nA tail) is inductive by 0.150 rad and its current gain lags by 0.023 rad, while CCII2 (450 nA tail) adds 0.046 and 0.007 rad. The inner nodes of the folded summing path (FA, FB, DA, DB, PB) each sit near Rx and carry 0.1 to 0.4 pF of gate area sized for matching. We kept the areas and centred Q on the measured phase instead: CCII3 ran at 21 units of ITUNE/32, which gave Q = 5.3 and then 4.6 once C1 was enlarged to bring f0 to 40 kHz. CCII3 now runs at 17 units after the fold sources changed (below).
- **f0 mismatch 3.65% with the transistor bias** (`signoff run`, 30 samples at typical), against 3%. Most of it came from the conveyor's own IB-to-tail path: a pfet pair of 20 um2 a device mirrors IB into the nfet reference, about 5% of current mismatch on its own. These devices carry only DC, so they are now 320 um2 (pfet) and 160 to 640 um2 (nfet). The same run then gave 1.86%.
- **Q rose to 6.1 with 160 um fold sources.** Scaling the fold sources to the new long IB diode (W = 160, L = 8) put their drain junction and overlap capacitance on FA and FB, which raised the excess phase. They are now W = 80, L = 4 (the fold current still equals the tail, 462 against 464 nA in a lone-conveyor operating point), and CCII3 was re-centred to 17 units, which gave Q = 4.8 to 5.1 over the three corners.
- **f0 at nominal ITUNE is 36.6 kHz at the slow corner** (centre bench at slow), 9% below typical, against the architecture's estimate of about 1.5%. The tuning rows still hold (68.4 kHz at twice ITUNE). Not broken down yet.
- **f0 moved 6 to 8% from 1.62 to 1.98 V** (supply_shift bench, a stretch row at 2%). An operating-point print of the whole filter at typical at 1.62, 1.8 and 1.98 V showed three mirror copies whose drains follow VDD while their diodes' do not. XMBL (IB into the nfet reference) had 1.17 to 1.53 V against the diode's 0.94 V, XMDC (DB turned up to PB) 0.70 to 1.06 V against DB's 0.46 V, and XMZP (the Z pull-up) 0.72 to 1.08 V against PB's 0.92 V. I_T moved 3.2% and the Z source half's gain 7%, most of it in XMDC. Fixed in the third of three attempts, all run on the schematic with `signoff sim signoff/bandpass.toml supply_shift --corner typical,slow,fast --samples 0`:
  1. A longer cascode-bias device (more headroom on the fold sources, FA 0.13 V below VDD) left it at 7.1%.
  2. XMBL and the IB diode XMBP each got a pfet cascode gated from CP (XMKL, XMKP), so both drains sit about 0.2 V below VDD and I_T is 4 IB at every supply. XMDC got an nfet cascode (XMKD, a copy of XMDC) whose gate comes from a quarter-unit leg of two nfet diodes at the densities of XMKD and XMDB (XMGP, XMGU, XMGL), which holds XMDC's drain within 3 mV of DB. The shift fell below 1.2%, but f0 at nominal ITUNE fell from 38.9 to 36.5 kHz at typical, under the specification's 38 kHz, so this step alone could not be kept. The old ratios above 1 (I_T at 4.15 IB, the Z source half at 1.08) had been part of the centring.
  3. As attempt two, with a pfet cascode on XMZP gated from CP (XMKZ), and C1 re-centred from two 27.2 um plates to two 24 um plates. Kept.

  | Run | Typical | Slow | Fast | f0 at nominal ITUNE, typical |
  |---|---|---|---|---|
  | before | 6.54% | 7.52% | 5.64% | 38.9 kHz |
  | attempt two | 0.96% | 1.17% | 0.85% | 36.5 kHz |
  | attempt three | 0.73% | 1.00% | 0.61% | 40.4 kHz |

  With attempt three every other row that was run still holds on the schematic: at typical, slow and fast follow_error (17.0, 17.6, 15.8 mV), Q (5.30, 5.31, 5.33), step_decay_codes (at most 0.033), loop_margin (92.8 deg), startup (415 and 450 us at typical and slow), the tuning, passband_gain, output_noise, hd3 and rz1_ratio rows; at typical supply_current (4.37 uA) and f0_mismatch (0.0159 over 30 samples). The remaining 0.7% was not broken down. The uncascoded X stage still moves Rx by about 3.5% over the supply range, which enters f0 through R_MID and the tank's loss.
- **Supply current rose from 3.99 to 4.37 uA with the cascoded IB diode** (supply bench, typical). The three gate legs take about 60 nA. The fold sources now carry 1.13 I_T, not 1.02 I_T, because XMBP's drain moved from 0.94 V to 0.2 V below VDD and the l=4 fold sources conduct more than W/L says against the l=8 diode. DA, DB, PB and the X and Z stages follow that current. At fast the same bench gives 4.46 uA against 4.17 uA before, and lo_gain at slow fell from -4.9 to -5.6 dB (limit -6 dB), which was not broken down. The fold sources were then trimmed from four 20 um to four 17.5 um fingers, which brings them to 0.99 I_T in ccii and 1.00 I_T in ccii1 (operating point of a lone conveyor at typical, Y and X at 0.9 V), and the supply current to 3.90 uA before CCII3 was re-centred (supply bench, typical, extracted).
- **A 20 um long cascode-bias pfet hit a bad model bin.** At ss the kit's bin for W = 0.42, L = 20 has a negative Pclm, and plain ngspice stops with a fatal parameter check. signoff's start-up file sets `ng_nomodcheck`, so its runs went on silently. It is now two 10 um devices in series, and a plain ngspice run of the whole filter at tt, ss and ff reports no fatal check. With a single 10 um device the fold sources sat 0.10 V below VDD and the slow corner needed 120 nA of ITUNE for 40 kHz; the stack restores 0.13 V and 110 nA.
- **Supply above 4.5 uA once tuned, worst Q code** (design review R19; supply_tuned bench, stretch row, with the trim, cal source, comparator and mute in the filter). Before the changes below the supply bench gave 4.19 uA at typical and the supply_tuned bench 4.55 uA at typical with code 00. Most of the current is in the conveyors (3.13 uA in the gyrator and 0.72 uA in CCII3 at typical, from an operating point with one VDD source a block), and each conveyor's IB diode and its copy into the tail reference carried a whole unit (I_T/4) each. Three attempts, each run with `signoff sim signoff/bandpass.toml supply centre --corner typical` on the extracted conveyors:
  1. XMBL and XMBN at a quarter unit as one 10/16 pfet and one 10/16 nfet, the tail unchanged. The supply fell to 3.99 uA, but f0 at nominal ITUNE rose from 39.62 to 40.34 kHz, because the tail now copies a device of another shape (ratio 16 between unlike fingers, which also drifts with temperature). Not kept.
  2. XMBL as one finger of XMBP (half a unit into XMBN, unchanged) and the tail as eight fingers instead of four, so every ratio stays between identical fingers. 4.07 uA and 39.73 kHz. supply_tuned gave 4.41, 4.53 and 4.43 uA at typical, slow and fast. Kept.
  3. The IB diode XMBP as one finger (half a unit), with the bias block's tuning reference doubled to eight fingers (and the low-range copies to 24), so every bias leg and its cascode carry half their current at the same gate voltage. 3.95 uA and 39.75 kHz. Kept.

  With CCII3 re-centred (below) `.ci/run` on commit b48383b gave 4.01 uA on the supply row and 4.28, 4.40 and 4.31 uA on supply_tuned at typical, slow and fast, so the stretch row is met. The trim adds 0.145 uA of its own (trim bench). A programmable reference diode in place of its current DAC would cost no supply current; it was not tried.
- **Tail switch without headroom at the slow corner.** A pfet switch referenced below VMID would need more than the 0.72 V left at 1.62 V. The tail is now an nfet sink under the N pair, and an nfet diverter on the N sources, gated at an internal reference 0.3 V below mid-rail at typical, sends it to the P pair through a pfet mirror only at low common mode.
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

- **HD3 13 dB worse at 70 C** (design review R17). The tone bench gave -77.7 dBc at typical and 70 C against -91.2 dBc at 27 C (`signoff sim signoff/bandpass.toml tone --corner typical --at temp=70`, commit 6bc04c9). A tone run that also recorded VMID, VREF and the resistor's gate (RGATE) at the same tuned ITUNE showed VREF's third harmonic at 250 nV against 34 nV at 27 C, and RGATE's at 5.2 uV: the replica drives RGATE through 12 MOhm, so the gate follows VMID's 0.2 mV swing with a lag and the exponential turns that into harmonics. A 1 pF MIM from RGATE to VMID gave -76.2 dBc, one to VSS -75.7 dBc, and one to VREF -91.5 dBc with VREF's third harmonic back at 37 nV. XCG (1 pF, RGATE to VREF) is kept. With every block in place and CCII3 re-centred the tone bench gives -91.8 dBc at typical and 70 C (cells of commit b48383b), and `.ci/run` on that commit -89.3, -90.4 and -91.3 dBc at typical, slow and fast (schematic bias, extracted conveyors).
- **Enable.** EN opens the IREF pin with a series nfet and clamps the ITUNE line, the cascode gates and the replica's pfet gate to their off rails. The trim opens the ITUNE pin. With EN low the off bench gave 24 nA at fast, of which 21 nA came from the mute's minimum-length logic. Those devices are now l = 0.5, which gives 2.8 nA.

## Layout

- **f0 at nominal ITUNE fell to 37.6 kHz on the extracted gyrator** (centre bench at typical, C1 as two 27.2 um plates), against 38.9 kHz on the schematic and the 38 kHz floor of the row. Node A carries 0.20 pF of extracted wiring capacitance, 0.15 pF of it to VSS, which the schematic had no longer counted once its wire loads were deleted. The plates are now 25.4 um (2.6 pF drawn), which gives 40.08 kHz in the same bench.
- **Q above the middle of its window after the smaller C1.** The default code gave Q = 5.14, 5.05 and 5.22 (response bench at typical, slow and fast, extracted), against 4.67 in the middle of 3.5 to 7 in 1/Q. A smaller C1 lowers w0 L, so every damping term shrinks. The always-on IB3 leg XMB3 went from 5 to 6.5 units of ITUNE/32 (IB3 from 27.8 to 32.6 nA at typical), which gives 4.65, 4.58 and 4.72. The passband gain fell to -2.0 to -2.5 dB over the three corners with it.
- **The Q-margin run dropped its added capacitors** once the filter configuration gave the conveyors their layout keys. The run's own schematic copies of ccii and ccii1 lost to the included layout keys, so it simulated the plain extracted cells and printed an ordinary result. The make target now extracts the cells, adds the capacitors to the extracted netlists (both conveyors of the flat gyrator too) and hands them over with `netlist` keys, which come before `layout`. The run's cells file includes the copies with 20 added capacitors.
- **An extracted conveyor has one device per finger.** `signoff extract signoff/gyrator.toml` gives 73 devices in ccii, 67 in ccii1 and 142 in the flat gyrator, none with m, with the schematic's net names in lower case (xccii1_fa in the gyrator). The four pair dummies come out as shorted devices on their rail, and Magic gives one of them 98 um2 of source area in ccii1, which carries no current. Each finger is its own instance of the kit's device, so each takes its own threshold draw with the sigma of its own area, and the device's offset averages over its fingers. The schematic is written finger by finger at the same finger widths, so the two sample mismatch alike. An instance with m would share one draw among its copies. The loop bench found the fingers gated on X by net and ran at the three corners on the extracted conveyors.

- **Merging the cascodes into the drawn conveyors moved f0 and Q again.** With the supply-shift cascodes and gate legs drawn (DRC and LVS clean on the first build), the extracted filter gave 36.9 kHz at nominal ITUNE and 4.46 uA (centre and supply benches, typical), and then Q = 5.78 at the default code once f0 was re-centred. The fold-source trim above returned the current, C1 went to two 23.2 um plates (2.15 pF drawn, 40.31 kHz), and the always-on IB3 leg to 9.5 units (13.5 units with the default code, IB3 = 42.2 nA at typical), which gives Q = 4.74, 4.70 and 4.79 at typical, slow and fast (`signoff run signoff/bandpass.toml`, commit 09bb5fe).

- **Pair dummies on islands of their own, both ends Y-side fingers** (design review R20). On the drawing before the change the extracted N pair had 10 um2 of summed drain and source area on the Y side against 8 on the X side, the P pair 20 against 16, and ccii's sink mirror 8 against 6.4 on X and Z. The pairs are now drawn AABB (ABBA put A at both ends) with a shorted dummy at each end of the pair's own diffusion, and the summing mirrors get the same dummies, with X and Z at opposite ends of their island. Shorted dummies whose diffusion is a signal net are not dropped by LVS, so they are written in the schematics too (XMY*). tests/test_pair_diffusion.py checks the sums on the extraction.
- **Finger turns changed from run to run.** The drawing script picked among equally good turns by iterating over a Python set, whose order follows string hashing, so a device such as XMKD could come out either way round. The script now keeps the turns in order, and two builds give the same drawing.
- **One gate bar for both dummies of an island** spanned the island and found no room beside the pair's bars. Each dummy at an island's end now gets a bar of its own.

- **Q rose from 4.74 to 5.04 at typical** with the self-tuning blocks, the pair and mirror dummies and the half-unit references in place (response bench, with the comparator's input moved off T to leave its present sampling capacitor out). The dummies put diffusion on CCII1's inner nodes DA and PB, and the cause was not split further. The always-on IB3 leg XMB3 went from 9.5 to 10.5 units, which gives 4.74, 4.68 and 4.80 at typical, slow and fast, and 3.53 to 6.30 over the four codes.

## Self-tuning blocks

Trim (trim bench, schematic):
- **A 20 um long device has no model** in the combined continuous models ("could not find a valid modelname" above l = 20.2 um), and an nfet of w = 0.42 at l = 20 fails the parameter check at ss. Every device stays at l = 20 or below and w = 0.5 or more there.
- **Ratios between unlike fingers drift with temperature**: w = 16, l = 4 against w = 2, l = 20 went from 1.30 at 0 C to 1.12 at 70 C, and at l = 10 a w = 8 finger carries 23% more a square than a w = 2 one. Every ratio in the trim is between identical fingers, and the DAC gets its own reference through a 4:3 pfet mirror.
- **Two fingers in series carry 1.09 to 1.12 times half a finger.** The stack is used only for bit 0, where the extra tenth of a step keeps the first step under 1%.
- **An l = 20 nfet gains 5.8% from 0.43 to 1.0 V of drain voltage.** Every copy is cascoded from the top of its stacked diode.
- **Bits switched at their gates took milliseconds** to recover on about 10 pF fed by 3 nA, and their off switches leaked by code at 70 C. Each bit steers its current to the output or to a dump instead, which costs about 10 nA.
- **The trim took 1.4 to 1.6 ms to settle after EN rose** (its DAC reference carries about 77 fingers and is charged by 3.3 nA), and the filter's start-up went from 394 to 1364 us at typical, over the 1 ms row. Three boosts now charge REFGATE, COPYGATE and OUTGATE while each lies well short of its operating point and fade as it gets there. The trim then settles within 0.5% in 221, 297 and 479 us at typical, slow and fast, and the filter's start-up takes 494, 641 and 508 us (startup bench). Over 30 mismatch samples the trim alone takes 223 to 656 us at typical. Leakage through the boosts moves the output by +0.14% at typical and +0.26% at fast once settled.

Cal source and mute (calsource and mute benches, schematic):
- **I_CAL at 5.7 nA instead of 11:** a pfet switch in the ICAL path lost its drive to the body effect. It is an nfet gated from the buffered CAL.
- **Imbalance of -4 to -5%** between +I_CAL and -I_CAL: the nfet diode's drain sat at 0.44 V against the sink's 0.9 V. Stacked diodes with a matched cascode on the sink, and pfet cascodes on both pfet copies, bring it under 0.01% without mismatch; 256 um2 mirror devices bring the mismatch sigma from 2.5 to 0.86% (20 samples at typical).
- **0.44 fC at each drive edge** without dummies; half-width dummies on T give 0.06 fC.
- **The mute cost 10.5% of the gain and HD3 of -70 dBc at slow** with nfet switches near threshold at 1.62 V and 0 C (about 2.4 MOhm against Z's 20 MOhm). The switches are pfets in a well tied to Z, closed before the other one opens by cross-coupled NORs.

Comparator (comparator bench, schematic):
- **A reference capacitor on VREF** drew 0.3 pC from the filter's reference at enable (a 66 mV dip). VREF is not used; only T is sampled.
- **The stored levels decayed over the hold** through reset switches to VSS, which conducted at Vgs = 0. The later stages reset to NBIAS instead, and the bench sets gmin to 1e-15 S, since the default 1e-12 S drains more than the junctions do.
- **The dummy switch took its charge through the still-closed sampling switch**, up to 3 mV from strobe to strobe; it is driven by an inverter of TRACK.
- **The latch's reset kick** reached the stored inputs through closed reset switches during the strobe that completes the auto-zero, but the floating inputs at later ones; the latch now resets right after it decides.
- **Offset up to -0.17 mV under mismatch** (8 samples at typical): the stages settle differently in the strobe that completes the auto-zero (next inputs held) and at decisions (inputs floating). The later stages' inputs were also held at NBIAS, the bleeds' gate, which the outputs' common-mode motion moved by about 2 mV; with an ideal separate reset level the worst sample gave -0.04 mV. Attempts on scratch copies, auto-zero and one staircase at typical, sample N at seed N:
  1. A separate 10 nA reset diode, the later inputs shorted in pairs until the completing strobe ends, and a half-size dummy on T: -0.031 mV without mismatch, worst -0.171 mV over samples 1 to 9, two samples beyond +-0.2 mV. Stage 1's output offset (up to 23 mV) settles 3.6 to 6.6% differently with its next input shorted and floating.
  2. Faster stages (50 fF coupling, 4/1 pairs in stages 2 to 4, 3 nA diodes): the stored levels matched within 0.1 mV at the latch, but the gain fell to 16 and the latch's own offset of about 3 mV gave -0.18 mV. With 2 nA diodes and 2/2 latch cross devices the gain was 67 and three samples gave +0.069, -0.041 and +0.018 mV, but another saturated its fourth stage.
  3. Attempt one with the 2/2 latch cross devices: worst +0.233 mV over samples 1 to 8.
  4. The first cell with only the separate reset diode: +0.306 mV on one sample.

  None beat the first cell, which is kept. Over 30 samples at typical (`signoff sim sim/comparator.toml comparator --corner typical --samples 30`) 17 miss 0.1 mV, the worst at 0.197 mV, and 4 lie outside the bench's +-0.2 mV staircase. The row stands in signoff/pending. Meeting it needs complete settling and a gain of 100 or more ahead of the latch, or another auto-zero scheme. The offset's fixed part from the auto-zero's own noise was estimated by hand at about 0.25 mV rms (kT/C of the input and stage-2 resets, stage 1's noise), which a majority of decisions does not remove; it was not simulated.
- **A bench at reltol 1e-4 gave non-monotonic decisions** along the staircase, and 17 of 30 samples landed near +-0.15 mV. The bench runs at reltol 3e-5, within 0.6 uV of 1e-5 on one sample, in 32 s.
- **The sampling capacitor loaded T with 1.03 pF while CAL was low** (tank_load bench), because TRACK followed STROBE alone. TRACK now needs CAL high too: 4 fF idle, 49 fF calibrating.
- **Supply current of 6.7 uA at typical** (supply bench, against 4.0 uA at slow and fast). The comparator's DONE latch, two NANDs that become a plain latch with CAL and STROBE low, had an operating point between its states, and the transient never left it. XMDNK now holds DONE low while CAL is low: 4.01 uA.
- **About 0.8 pC flows out of T when CAL first rises** (0.7 to 1.0 over the corners, about 16 mV on C2), because the sampling node starts at VSS after power-up. The tuner's auto-zero count must cover its decay. A recalibration was not simulated.

## Tuner and whole loop

- **The search truncated.** The trim gained a half step (XMDHA, XMDHB) that is on at every code and is steered to the dump while HALF is high, so the search ends on the nearest code. A stack of five B fingers on REFGATE slowed the trim's settling from 221 to 647 us (trim bench, typical), and a stack of four gave 0.59 steps. Single narrow devices gave 0.58 steps (w = 0.5) and 0.62 steps (w = 0.42, narrow-width effect), and l = 23 lies outside the kit's bins. A stack of two half-width B fingers gives 0.50 steps and 228 us.
- **Outputs one clock behind the state** in the first cut of the tuner: the first strobe of a search rose at phase 1 with DRVP, and the search ended with a two-clock strobe and a one-clock DRVP pulse. The tuner's testbench found it. The drive and strobe pins now follow the next state, and every search and settling count starts at phase 0, so each count holds whole drive periods.
- **Registers left unknown in Icarus** when RST_N was low from time zero and released before the first CLK edge, since a level held from time zero gives no falling edge. The benches hold RST_N over three CLK edges, and RST_N's release now reaches the registers through two flip-flops.
- **The low range started in 1236 us** (low-range start-up with the tuner, typical, before RST_N was held over a CLK edge). With the bias in the high range for the first 4 drive periods, A and IN settle in 590 and 497 us, and the last crossing of the settling bands is the supply-current step at MUTE's fall. The low range's settling count was cut from 9 to 8 periods, so MUTE falls at 871 us.
- **Icarus runs one simulation for each ngspice process**, so a second d_cosim instance for the RANGE sequence stopped the run ("This VVP simulation has already run"). The sequence lives in the bench's wrapper of the tuner (tb/lock_bench.sv).
- **XSPICE lowers trtol to 1** in every run that holds an A device, which made three times the time points of the same deck without them. The whole-loop decks set `xtrtol=7`, as the filter benches run, and use KLU, which is 20% faster with the same figures. That step size passes over Z3's fall at EN's rise, though (lock_out_high in signoff/pending).
- **The simulated tank's phase zero lay 0.45% above the AC centre** with Gear integration at a quarter of a CLK period (a sine drive into T, no tuner, typical). It was 0.15% at an eighth and 0.05% at a sixteenth of a CLK period, and 0.07% with trapezoidal integration at a sixth, which costs the same number of time points as Gear at a quarter. The whole-loop bench uses the last.
- **I_CAL at IB2/5 compressed the tank.** The detector's zero lay 0.57% above the AC centre at IB2/5 and 1.4% above it at twice that current (detector probe with Gear at a quarter CLK period, typical, so both include the 0.45% above), which puts the compression at IB2/5 near 0.3%. The ICAL leg is now IB2/10 (XMKB at 3.6 units), as the self-tuning plan has it, about 5.7 nA at typical.
- **The comparator pulls the high-range lock about 2 codes low** (whole-loop bench at typical: code 52, 39.64 kHz, where the AC centre gives code 54 nearest at 40.05 kHz). An ideal sampler on the same transient (a sine drive, trapezoidal integration) puts the phase zero at 40.03 kHz, and the low range, with 4 times as much time per phase, locks on the nearest code. At each STROBE fall, when the sampling switch closes and the stages are equalized, T jumps by +54 or -11 uV in turn near lock (same run), a kick of about 1.6 fC whose sign follows the last decision, so it repeats at the drive frequency and shifts the phase. It scales with the comparator's bias: with ICMP at 20 and 40 nA the same run locked on codes 53 and 55 (bench-made copies of the bias leg), and at 20 nA twice I_CAL locked on code 53 too, where 10 nA gave codes 52 and 53. The filter with the comparator at 20 nA then went through CI (.ci/run on commit 1eff9bb, stopped once the whole-loop benches had run): the high range locked 0.33, 1.63 and 0.06% off at typical, slow and fast, the low range 1.69, 0.99 and 0.02% off, and cal_shift gave 0.46%. At 10 nA the same benches gave 0.89, 0.26 and 0.06% in the high range and 0.03, 3.77 and 1.70% in the low range (commit 010f78a). The errors move by several codes between corners and biases with no trend, as the common-mode dead band below predicts, so the comparator went back to 10 nA. The kick itself is not removed; isolating the sampling network from the stages' equalization would be the next step.
- **The low range locks 3.8% high at slow** (whole-loop bench, .ci/run on commit 010f78a: code 58, 10.38 kHz; 1.7% off at fast, 0.03% at typical). The AC centre and the tank's phase zero agree within 0.1% at the trial codes, and T's amplitude is flat through each step's votes, so the trim and the bias have settled. T's mean, though, sits 0.29 mV above its level at the completing strobe through the whole search, which is still recovering from the comparator's kick at CAL's rise (0.56 mV below the level before CAL at the end of the auto-zero). Both crossings then see the same offset, of the size of the signal from 2 to 3% of detuning at 1.6 mV of swing, and the 8 to 7 split of the votes decides the bit inside it. Not fixed: a longer auto-zero in the low range, or decisions that compare the two crossings with each other, are the candidates.
- **IREF and ITUNE sat at 77 V** in the whole loop's operating point with EN low, since the fixture's ideal sources had nowhere to go. The whole-loop benches use the off bench's compliant pfet mirrors.
- **The OUT ammeter showed 33 nA spikes** at the drive edges during calibration (high range, typical), two thirds of them from the cal source's dump into VMID, which steps VMID under the 1 pF load. As in the mute bench, the excursion row takes the load resistor's current, and the ammeter's peak is printed beside it.
- **The bench's log check read result lines as errors**, since vectors named error_locked and nodes named error_n begin with "error". The check now skips lines of the form `name = value`, and the tuner's ERROR pin is the net TUNER_ERROR in the deck.

## Benches

- **Peak search failed in half the mismatch samples** of the centre bench: `meas ... when gain=peak` only hits where the interpolated curve crosses its own sampled maximum. The centre frequency is now the zero of the slope of the magnitude.
- **`dc vy 0.1 {vdd-0.1}` in a control block** is a syntax error, because braces are not expanded there. The sweep is a `.dc` card in the netlist, rerun with `run` after each `alter`.
- **Transients start with the logic pins low.** The pins' PWL sources rise with their 1 us edge from 0 V, so every transient starts in the low range at code 00 and switches at 1 us, which rings the tank. AC runs are unaffected because the operating point takes the DC value. The transient benches wait 1 ms before they measure. A probe run of the supply bench at typical (schematic) read RANGE at 0 V and the inverted RANGEB at 1.8 V at t = 0, so the transient's operating point takes each PWL source's value at time zero, not its DC value.
- **`alterparam q1_level={vdd}` stops the run**, because the deck that signoff writes defines `vdd` twice and the expression no longer resolves. The response bench reads the supply from `@vdd[dc]` and sets the level as a number.
- **A control variable named `scale` reads 1e-6**, the kit's `option scale`. Renamed.
- **`<` and `>` in a control `if` are redirections.** The benches use `lt` and `gt`.
- **Vectors made with `let` vanish after `reset` and a new analysis**, since each analysis opens a new plot. Values that cross runs are kept in `set` variables.
- **Alternating ripple on the supply current after a `uic` start**, about 53 nA from trapezoidal integration, nearly the whole 2% settling band. The startup bench uses Gear integration.
- **`setplot noise1` failed** after the tuning AC runs shifted the plot numbers. The noise bench uses `setplot previous`.
- **A command bench gets no `.spiceinit`**, and `$SIGNOFF_NETLIST` holds only the cells that the bench lists. The loop bench writes its own start-up file and lists both ccii and bias.
- **A plain L/C break at the pair gates would drop their capacitance from X**, which matters with 1 pF at X. The loop bench uses two injections (Tian) at the split node instead.
- **The loop bench split exactly two devices on X.** An extracted pair comes out as one device per finger, with renumbered names, so the split failed on every drawn conveyor. It now moves every device whose gate is on X to the break node and checks that each drains into FB (nfet) or DB (pfet). Extraction keeps the schematic's net names, so the nets find the pair where the device names no longer do. An extracted finger may list its source first, so either diffusion counts as the drain.
- **The mid-rail sweep stopped `make datasheet-plots`.** `signoff sim` judges the centre bench's f0_nominal row at every corner that the call names, and exits non-zero because slow at 15 and 20 kOhm (37.7 and 37.1 kHz) and fast at 1 Ohm (42.25 kHz) fall outside 38 to 42 kHz, although the row holds at typical alone. The target ignores that exit status, and the plot script then requires one f0 for every corner and resistance of the sweep.

- **Every transient started with EN low** once EN joined the logic pins, whose sources ramp from 0 V, so the filter powered up inside each transient and the tone bench's 1 to 1.25 ms window caught the end of it (HD3 -84 dBc at typical). EN now starts at its level; only the startup bench sets en_start=0.
- **A singular matrix at DECISION** in the model's conveyor deck, which holds the logic pins but no comparator: the decision load capacitor sat in the shared pin file. It is now in the filter's fixture, beside the filter.
- **`reset` undoes `alter`.** The off bench zeroes the ideal ITUNE and IREF sources with `alter` and ran its enabled check after a `reset`, which put them back beside the compliant sources: 8.6 uA at fast. The bench alters them again after the reset.

## Model

- **The conveyor deck took 50 s, nearly all of it in the DC sweep** (model bench at typical, extracted conveyors). Every point of a sweep of Y minus X, even at 2 mV steps, failed Newton from the previous point and went through gmin stepping, about 0.3 s a point. A raised itl2 did not help, and `rshunt=1e12` did but changes the circuit. The sweep now runs at 5 mV steps (61 points over +-150 mV), which takes about 10 s, and a polynomial of degree 9 fitted over +-120 mV stands in for the curve.
- **The 1% THD search ran out of the DC sweep at fast.** The first sweep (+-100 mV, fit over +-80 mV) gave less than 1% THD up to the 60 nA upper bound of the search, and with a higher bound CCII2's swing at A (128 mV at typical) left the fitted range. The sweep now reaches +-150 mV, and the search stops at the largest input whose swings stay inside the fit, where it must already exceed 1%, or the bench fails.
- **HD2 below the transistors' with Y swept for every conveyor** (-61.6 against -58.3 dBc at typical). CCII1 and CCII3 have Y on VREF and X on T, so in the filter X moves and Y stays. Their sweep now moves X, which brought the model to -60.1 dBc. The rest of the gap is recorded in the model notes.
