Design review
=============

The plan was reviewed before design work started, a second time before the first transistor cut, a third time before the core was drawn, and a fourth time once the filter was drawn, with the plan for self-tuning. Each finding below held for the plan. The table gives the failing case, how bad it was, what we changed, and the row, bench or run that shows the fix. Rows are those of ``signoff/bandpass.toml``; "pending" means the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Conveyor poles near 1 MHz give the gyrator loop 0.08 to 0.16 rad of excess phase. With the Q resistor chosen for zero phase, Q reaches about 8 or the tank oscillates.
     - serious
     - The excess phase is designed into Q. It is measured on the transistors (0.226 rad at typical in single-conveyor AC runs at 40 kHz on the first cut, mostly the inductive part of CCII1's Rx), and CCII3's current and the four Q codes are centred on it. Later sizing moved it, so the response bench's Q at every corner is the figure that counts. The highest code keeps 1/Q well above zero.
     - q_at_40k and step_decay at every corner; the response bench prints the Q of every code
   * - R2
     - A pfet input pair cannot conduct at mid-rail from 1.62 V, so a conveyor that relies on it doubles Rx at the slow corner and moves f0 with the supply.
     - serious
     - The N pair carries the whole tail at mid-rail at every corner. Its tail is an nfet sink, and an nfet diverter on the N sources hands the tail to the P pair only when Y and X fall below an internal reference, 0.49 to 0.56 V across the corners (see case 1 of the second review).
     - tuning rows at the slow corner; supply_shift; Rx against the Y common mode at slow and fast (``make rx-sweep``, recorded in doc/rx_sweep.md)
   * - R3
     - CCII2's X current flows into the mid-rail. Where VMID also feeds the Y ports, its source impedance appears as a negative resistance in series with L and the filter oscillates above about 20 kOhm.
     - serious
     - Every bench feeds VMID through 10 kOhm. The Y ports of CCII1 and CCII3 take VREF, a copy of VMID through a MOS resistor and a MIM capacitor, so the mid-rail impedance only adds to Rx2.
     - every bench; q_at_40k; q_2x_itune of the response bench
   * - R4
     - The planned loop bench measured nothing useful: CCII2's loop had zero return ratio on an ideal source, and breaking CCII1 inside the gyrator measured the gyrator.
     - serious
     - Each conveyor is measured alone at its filter bias with Z returned to VMID and X loaded by its filter node, the loop broken at the X-side gates of its pairs. A loop whose gain never reaches 1 counts as 180 degrees, and the margin with 1 pF at X is printed too.
     - loop_margin at every corner
   * - R5
     - Matching and excess phase pull against each other. At device areas that keep phi small, sigma of f0 is about 3% and half of all seed sets fail.
     - serious
     - Phi is accepted and centred in Q (R1), so the devices that set Rx and alpha can be sized for matching.
     - f0_mismatch (30 samples); 100 samples of f0 and Q at typical (``make mismatch``, recorded in doc/mismatch.md)
   * - R6
     - The noise budget left out the gyrator's gain on CCII1's noise.
     - minor
     - Noise is budgeted as xi kT Q Q0 / C2 at T.
     - output_noise
   * - R7
     - The Q equation left out the integrator's loss Rz1.
     - minor
     - Rz1 stays at 100 Rx1 or more, and the loss is in the Q equation.
     - rz1_ratio at every corner (rz bench, CCII1 alone at its filter bias); q_at_40k
   * - R8
     - The fixed 10 MOhm source resistance does not scale with Rx, so Q moves with range and tuning.
     - minor
     - Stated in the datasheet, with the low-range figures of the tuning and response benches.
     - lo_nominal, lo_gain and lo_decay rows; Q against ITUNE and range in the datasheet (Figure 3, ``make datasheet-plots``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pfet tail switch referenced below VMID has no headroom at ss, 0 C, 1.62 V, so the N pair never gets the P pair's tail and f0 collapses.
     - serious
     - The tail is sunk by an nfet under the N pair. An nfet diverter on the N sources, gated by an internal reference derived from IB, steers it to the P pair through a pfet mirror only when the common mode is low, where that mirror has headroom.
     - tuning rows at the slow corner; follow_error
   * - 2
     - The DC return of IN's 10 MOhm was not stated. Returned to VSS it draws 90 nA from the tank, which starves CCII2 in the low range while every row still passes.
     - serious
     - IN carries no DC current. Every bench returns the 10 MOhm to VMID, and the low range is checked at nominal ITUNE for f0, gain and step decay.
     - lo_nominal, lo_gain and lo_decay rows
   * - 3
     - No bench used the extracted gyrator, so every row could pass on the schematic alone.
     - serious
     - The conveyors and the gyrator are drawn by one klayout.db script. The gyrator has a configuration of kind analog, and the extracted conveyors and gyrator replace their schematics in every filter bench.
     - every filter row; the gyrator's two rows, DRC and LVS (signoff/gyrator.toml); scripts/check_extracted.py in CI
   * - 4
     - N-pair drains on pfet diodes sit 0.8 to 0.95 V below VDD, so the conveyor stops following near VDD.
     - serious
     - The N pair is folded. Its drains sit about 0.15 V below VDD on pfet sources and pass the difference current through pfet cascodes into the summing diodes, so X follows Y to within 0.1 V of each rail.
     - follow_error at every corner

Third review
------------

The third review read the first transistor cut and the revised plan for layout and the model.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - Q had almost no room for layout capacitance. 0.1 pF on each inner node of every conveyor gave Q = 9.1 at ss, 0 C, 1.62 V with cap low, and 0.3 pF made the tank oscillate.
     - serious
     - CCII1 is its own cell, ccii1, with its X and Z mirrors at K = 1/3 on identical fingers and three times the bias current, so its inner nodes sit at a third of the impedance with less gate area on DA and PB. The conveyors are drawn with short inner nodes and Q is re-centred on the extracted netlist.
     - q_at_40k and step_decay on the extracted conveyors; the Q-margin run (``make q-margin``, recorded in doc/q_margin.md)
   * - R10
     - AC hides an oscillating tank, and only the default code was step-tested.
     - serious
     - The response bench steps every Q code and prints each decay ratio and the worst.
     - step_decay_codes at every corner
   * - R11
     - The mid-rail source resistance is part of L, so f0 moves with it.
     - serious
     - The benches take the mid-rail resistance as a parameter (rmid, 10 kOhm by default). The model reads it from the fixture and puts it in series with Rx2, and the datasheet will give f0 against it.
     - a run of the centre bench at 1 Ohm and 10 kOhm (README); model_f0_error, 0.71 to 0.89% over typical, slow, fast and slow at 70 C (doc/model.md); f0 against the mid-rail resistance in the datasheet (Figure 4, ``make datasheet-plots``)
   * - R12
     - Mirror copies whose drains follow VDD (XMBL, XMDC, XMZP) move I_T and K with the supply.
     - serious
     - Cascodes on the IB diode and its copy (XMKP, XMKL), on the Z pull-up (XMKZ), and on XMDC with its gate from a leg that holds its drain at DB (XMKD), found in three recorded attempts (doc/design_notes.md). The X stage stays uncascoded.
     - supply_shift (stretch), 0.59 to 0.91% over the three corners on the extracted conveyors
   * - R13
     - The loop bench moved exactly two devices on X and broke on an extracted pair.
     - serious
     - The loop bench moves every device whose gate is on X and checks by net that each drains into FB or DB.
     - loop_margin on the extracted conveyors; unit cases with a fingered and a wrong-drain netlist (tests/test_loop.py)
   * - R14
     - The planted circuit fault patched the gyrator, which no bench simulates once it is drawn.
     - serious
     - The circuit fault now inverts the range switch's gate in the bias block, which stays schematic. The layout fault is a patch of the drawing script with a build step.
     - the faults check of both configurations
   * - R15
     - K below 1 in one drawn ccii charges all three conveyors and breaks the supply row.
     - serious
     - Only CCII1 runs at K = 1/3, as the cell ccii1 drawn by the same script.
     - supply_current
   * - R16
     - A model on the plan's equations leaves out the load current returning through VMID and the VREF filter's coupling.
     - serious
     - The model solves T, A, VMID, VREF and OUT together, with the bias block's VMID and VREF pins as a measured two-port.
     - the model bench prints its Q beside the transistors': 1.8 to 2.6% low over typical, slow, fast and slow at 70 C, with -0.007 to -0.009 of 1/Q from the VMID and VREF coupling (doc/model.md)


Fourth review
-------------

The fourth review read the drawn filter and the plan for self-tuning and quiet enable. R18 and R21 to R26 concern the tuner and the whole loop, and are covered by the tuner's testbench and the whole-loop bench (benches/lock.py), which runs the extracted filter with every analog block as transistors and the tuner's RTL through d_cosim at each corner in both ranges.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - VREF's MOS resistor distorts at 70 C: HD3 of -77.7 dBc at typical and 70 C against -91.2 at 27 C.
     - serious
     - A 1 pF MIM (XCG) from the resistor's gate to VREF holds its gate-to-source voltage at 40 kHz. Left to the replica, the gate followed VMID through 12 MOhm. A capacitor to VMID made it worse (-76.2 dBc), one to VSS too (-75.7 dBc).
     - hd3 at every corner (-89.3, -90.4 and -91.3 dBc at typical, slow and fast, .ci/run on commit b48383b); the tone bench at typical and 70 C before and after, recorded in doc/design_notes.md; the model's HD3 beside the transistors' (doc/model.md)
   * - R18
     - The low range starts in 1.17 to 1.28 ms, over the 1 ms of the start-up row.
     - serious
     - The tuner starts the bias in the high range (BIAS_RANGE) for 4 drive periods of its settling count and drops to the low range under MUTE, which falls 4 periods later.
     - lo_startup at every corner (the start-up bench in the low range with the tuner through d_cosim); its figure is MUTE's fall at 871 us, after A and IN have settled
   * - R19
     - Tuned to 40 kHz on slow silicon the supply passes 4.5 uA, and Q code 00 draws 4.38 uA at typical.
     - serious
     - Each conveyor's tail reference and IB diode now run at half a unit, on the same finger shapes as before, which saves about 0.25 uA at typical. Three attempts are recorded in doc/design_notes.md.
     - supply_tuned (stretch) at every corner, worst Q code: 4.28, 4.40 and 4.31 uA at typical, slow and fast (.ci/run on commit b48383b)
   * - R20
     - The pairs' dummies sat on islands of their own, and both diffusion ends of each pair were Y-side fingers.
     - minor
     - The pairs are drawn AABB between a shorted dummy at each end of their own diffusion, so each side has one end finger. The summing mirrors get the same dummies, with X and Z at opposite ends.
     - tests/test_pair_diffusion.py on the extraction of ccii and ccii1 (the drawing before the change gives 10 against 8 um2 on the N pair)
   * - R21
     - At I_CAL = 50 nA the gyrator compresses and the lock lands 4.2 to 7.5% high.
     - serious
     - I_CAL is a copy of IB2 (ICAL leg of the bias, IB2/10 at half-unit IB), about 5.7 nA at typical, so it follows RANGE, ITUNE and the trim. At IB2/5 the tank compressed and the detector's zero moved by 0.8% when I_CAL was doubled (doc/design_notes.md). The comparator is auto-zeroed.
     - cal_shift (locks at I_CAL and 2 I_CAL, typical) and lock_error_low, both not met and in signoff/pending with their figures; lock_error_high at every corner; calsource bench; comparator_offset, not met and pending; ``make lock-record`` for the crossings and Q codes, not run yet
   * - R22
     - The successive approximation truncates, up to a whole step low.
     - serious
     - HALF takes half a trim step away during the search (XMDHA and XMDHB in the trim) and is released at its end; 15 decisions vote on each bit.
     - tuner_failures (the testbench checks the reached code against the nearest code over a sweep of start offsets in both ranges); trim_half_min and trim_half_max; lock_error rows, where the comparator's kick and a common-mode offset on T still move the whole loop by one to seven codes (doc/design_notes.md)
   * - R23
     - One code does not serve both ranges.
     - serious
     - One code for each range, RANGE synchronised, DONE low for a range not calibrated.
     - range_switch_high and range_switch_low at every corner (DONE falls in the other range and returns with the code kept); tuner_failures
   * - R24
     - The low range's timing rows fail by construction at fixed waits in time.
     - serious
     - Every wait counted in CLK cycles.
     - lock_time_high and lock_time_low at every corner, at most 200 drive periods
   * - R25
     - START with EN auto-zeroes a tank still starting.
     - serious
     - START held pending until the EN count expires; the auto-zero has its own count of 12 periods, which also covers the decay of the comparator's kick when CAL rises.
     - the whole-loop bench raises EN and START together in every run; tuner_failures (START during the count, during the auto-zero and during a search)
   * - R26
     - The drive's 5th and 7th harmonics bias the lock by 0.12 to 0.21%.
     - minor
     - Budgeted and stated (doc/datasheet.md, enable and calibration timing).
     - lock_error rows, which include them

Since the fourth review
-----------------------

A whole-loop run of the drawn filter at a finer time step than the bench's found the case below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - At EN's rise CCII3's start-up pulls Z3 toward VSS under MUTE and forward-biases the mute switches' well, moving OUT and VMID.
     - serious
     - Not fixed.
     - lock_out_high, pending; the whole-loop bench's xtrtol 7 steps over it
