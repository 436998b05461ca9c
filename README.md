# atika-gyre: microwatt current-mode band-pass filter

atika-gyre is a second-order current-mode band-pass filter IP on SKY130 for the receive path of an ultrasonic proximity sensor. It selects the 40 kHz echo of a piezo transducer in its high range and 10 kHz vibration in its low range, and draws 4.0 uA from 1.8 V at typical with CAL low and CLK stopped (supply row in the tables below). The resonator is a parallel tank on the input node. Its inductor is a gyrator of two rail-to-rail CCII+ conveyors and a grounded MIM capacitor, and a third conveyor loads the tank through its X port to set Q and copies the tank current to the output. Every conveyor current follows ITUNE, scaled by a 7-bit trim, so the centre frequency does too. All devices are nfet_01v8, pfet_01v8 and cap_mim_m3_1, in weak inversion. The datasheet, with every characteristic over the corners and the main curves, is doc/datasheet.md.

The filter tunes itself to the sensor's transmit clock. CLK runs at 12 times the wanted centre frequency (480 kHz for 40 kHz, 120 kHz for 10 kHz), and a SystemVerilog tuner (rtl/tuner.sv) drives the analog half of the loop: the trim, a cal source that drives the tank with a three-level current at CLK/12, a clocked comparator auto-zeroed on the tank at rest, and mute switches on the output. At the centre frequency the tank voltage is in phase with the drive, so the comparator's decisions at the two crossings of T's fundamental tell the tuner whether f0 is low or high, and a successive approximation on the trim code of the selected range brings f0 to CLK/12. EN turns every analog current off, and the tuner keeps both codes while EN is low or CLK is stopped.

```
   CLK (12 f0)   START   RST_N   EN   RANGE
      |            |       |      |     |
   +--v------------v-------v------v-----v--+
   |        tuner (rtl/tuner.sv)           |--> DONE, ERROR
   +--+--------+--------+-------+------+---+
      |        |        |       |      ^
  T6..T0,   BIAS_RANGE  DRVP,   MUTE   DECISION
  HALF         |        DRVN,    |      |
      |        |        CAL,     |      |
      |        |        AZ,      |      |
      |        |        STROBE   |      |
      v        v        v        v      |
   +-------------------------------------+----------+
   |                  filter (cells/bandpass.spice) |
   +------------------------------------------------+

          ITUNE   T6..T0   IREF  RANGE  Q1 Q0  EN        VMID
            |     HALF       |     |     |  |   |          |
          +-v-------v-+    +-v-----v-----v--v---v----------v-+
          |   trim    |--->|              bias                |  VREF: VMID through a MOS resistor
          +-----------+    +--+--------+--------+-----+---+---+  and a MIM capacitor
                            IB1|     IB2|     IB3| ICAL| ICMP|
      +------------------------v--------v----+   |     |     |
      | gyrator   CCII1: Y1 = VREF  X1 = T   |   |     |     |
      |                  Z1 = A              |   |     |     |
      |           CCII2: Y2 = A  X2 = VMID   |   |     |     |
      |                  Z2 = T              |   |     |     |
      |           C1 from A to VSS           |   |     |     |
      +-----------------+--------------------+   |     |     |
                        |      CCII3: Y3 = VREF, X3 = T, Z3 --> mute --> OUT
                        |                                |     |    (MUTE: Z3 to VMID)
  IN -------------------+------ T ---- C2 to VSS         |     |
                                T <-- cal source <-------+     |   DRVP, DRVN, CAL
                                T --> comparator <-------------+   AZ, STROBE --> DECISION
```

### Sequence

Every count is in CLK cycles, so each step lasts the same number of drive periods (12 CLK) in either range.

| Step | Drive periods | Outputs |
|---|---|---|
| RST_N low | | both codes at 64, DONE low, MUTE high |
| EN rises: settling count, high range | 27 | MUTE high |
| EN rises: settling count, low range | 4 with BIAS_RANGE high, then 4 in the low range | MUTE high |
| START (held until the count has expired): auto-zero | 12 | CAL, AZ and HALF high, drive off |
| completing strobe | 1 | AZ low, one strobe on the tank at rest |
| each of 7 bits, from the MSB | 10 to settle, then 15 decisions | drive on, HALF high, bit kept if 8 or more decisions find f0 low |
| drain | 10 | drive off, HALF low |
| DONE | | MUTE low, DONE high; ERROR high if the code ends at 0 or 127 |

The drive is +I_CAL for 4 CLK, nothing for 2, -I_CAL for 4 and nothing for 2, which has no third harmonic. STROBE rises in the middle of each zero interval, and the tuner reads DECISION through two flip-flops two CLK after each strobe's fall, turning the falling crossing's sign over. HALF takes half a trim step away during the search and is released at its end, so the search ends on the code nearest its target instead of the one below. Each range keeps its own code, a RANGE change reruns the settling count under MUTE, and DONE is low for a range not yet calibrated. START during a search is ignored, and EN low during a search leaves that range at mid-code with DONE low. A whole lock takes about 172 drive periods in the high range and 153 in the low range (tuner testbench and whole-loop bench), against 200. A held code keeps f0 only near the temperature of its lock, since Rx follows the thermal voltage at a fixed ITUNE. Repeat the lock after the temperature has moved, or supply ITUNE in proportion to absolute temperature.

## Results

Every figure below comes from one `signoff run` of each configuration, written into this page and into the datasheet by scripts/results_tables.py (`make tables`), which reads the rows from the run's spec/values.csv and the other figures from the same run's bench logs. CCII1 (cell ccii1), CCII2 and CCII3 (cell ccii) and the gyrator run from their extracted layouts (Magic, capacitance only). Bias, trim, cal source, comparator, mute and C2 run from their schematics, so signoff labels each row "on the schematic"; the runs' cells files show the extraction, and `make test` fails if any drawn cell ran from its schematic (scripts/check_extracted.py). Corners: typical is tt, 1.8 V, 27 C; slow is ss, 1.62 V, 0 C, resistors and capacitors high; fast is ff, 1.98 V, 70 C, resistors and capacitors low. A bench that tunes to 40 kHz searches ITUNE inside its own run. Rows that run only at one corner show that corner alone, and the tuner's benches, which no corner bears on, show under typical. The rows that are not met stand in signoff/pending, which CI prints, and are listed below the tables.

<!-- results tables: begin -->
Written by scripts/results_tables.py (`make tables`) from `signoff run signoff/bandpass.toml` and `signoff run signoff/gyrator.toml` on commit 010f78a (.ci/run on a clean clone; later commits change no simulated file).

Rows of the specification:

| Parameter | Conditions | Limit | Typical | Slow | Fast | Unit | Bench | Netlist |
|---|---|---|---|---|---|---|---|---|
| Centre frequency, high range | ITUNE = 50 nA | at most 36 | 21.2 | 20.0 | 21.7 | kHz | tuning | extracted |
|  | ITUNE = 200 nA | at least 44 | 75.6 | 71.7 | 77.2 | kHz | tuning | extracted |
|  | ITUNE = 100 nA, typical corner | 38 to 42 | 40.3 |  |  | kHz | centre | extracted |
| Centre frequency, low range | ITUNE = 50 nA | at most 9 | 5.68 | 5.27 | 5.81 | kHz | tuning | extracted |
|  | ITUNE = 200 nA | at least 11 | 21.1 | 19.9 | 21.5 | kHz | tuning | extracted |
| Mismatch of the centre frequency, sigma/mean | 30 samples, typical corner | at most 0.03 | 0.0187 |  |  |  | centre | extracted |
| Q | tuned to 40 kHz | 3.5 to 7 | 4.74 | 4.68 | 4.80 |  | response | extracted |
| Step decay ratio, late ringing over first cycle | tuned to 40 kHz, 5 nA step | at most 0.1 | 0.00495 | 0.00459 | 0.00525 |  | response | extracted |
| Passband current gain | 5 nA peak at 40 kHz, tuned | -6 to 6 | -0.297 | -0.444 | -0.215 | dB | tone | extracted |
| HD3 | 5 nA peak at 40 kHz, tuned | at most -36 | -89.3 | -90.4 | -91.3 | dBc | tone | extracted |
| Output noise current, 32 to 48 kHz | tuned to 40 kHz, slow corner at 70 C | at most 0.6 |  | 0.329 |  | nA | noise | extracted |
| Supply current | typical corner | at most 4.5 | 4.02 |  |  | uA | supply | extracted |
| Centre-frequency shift, VDD from 1.62 to 1.98 V (stretch) | ITUNE = 100 nA | at most 2 | 1.04 | 1.28 | 0.92 | % | supply_shift | extracted |
| Conveyor loop phase margin, worst | each conveyor at its filter bias and load, both ranges | at least 45 | 90.7 | 90.7 | 90.9 | deg | loop | extracted ccii1 and ccii |
| Start-up settling | VDD from 0 V in 10 us | at most 1000 | 489 | 618 | 514 | us | startup | extracted |
| Model centre-frequency error | ITUNE = 100 nA, model against transistors | at most 3 | 0.649 | 0.946 | 0.289 | % | model | model and extracted |
| Dynamic range at 1% THD (stretch) | ITUNE = 100 nA, output at 1% THD over the noise from 32 to 48 kHz | at least 26 | 41.5 | 41.5 | 41.4 | dB | model | model |

Rows of our own:

| Parameter | Conditions | Limit | Typical | Slow | Fast | Unit | Bench | Netlist |
|---|---|---|---|---|---|---|---|---|
| Centre frequency, low range | ITUNE = 100 nA | 8 to 12.5 | 11.0 | 10.3 | 11.2 | kHz | tuning | extracted |
| Peak current gain, low range | ITUNE = 100 nA | -6 to 6 | -1.88 | -2.21 | -1.73 | dB | tuning | extracted |
| Step decay ratio, worst of the four Q codes | tuned to 40 kHz | at most 0.1 | 0.0169 | 0.0154 | 0.0185 |  | response | extracted |
| Step decay ratio, low range | ITUNE = 100 nA | at most 0.1 | 0.00194 | 0.00241 | 0.00158 |  | response | extracted |
| Y-to-X error of each conveyor | Y from 0.1 V to VDD - 0.1 V | at most 50 | 15.8 | 16.4 | 14.7 | mV | follow | extracted, each conveyor |
| CCII1's Rz over its Rx | 40 kHz | at least 100 | 149 | 153 | 146 |  | rz | extracted ccii1 |
| Supply current, tuned, worst Q code (stretch) | ITUNE tuned to 40 kHz | at most 4.5 | 4.28 | 4.40 | 4.31 | uA | supply_tuned | extracted |
| Supply current with EN low | compliant ITUNE and IREF sources, fast corner | at most 10 |  |  | 3.72 | nA | off | extracted |
| Capacitance added to T by the cal source and comparator | 40 kHz, CAL low or high | at most 0.2 | 0.0493 | 0.05 | 0.0477 | pF | tank_load | schematic |
| Trim, smallest step | every code, in % of the scale | at least 0 | 0.352 | 0.356 | 0.346 | % | trim | schematic |
|  | 30 samples, typical corner | at least 0 | 0.132 |  |  | % | trim | schematic |
| Trim, largest step | every code, in % of the scale | at most 1 | 0.867 | 0.855 | 0.886 | % | trim | schematic |
|  | 30 samples, typical corner | at most 1 | 0.912 |  |  | % | trim | schematic |
| Trim, supply current | ITUNE = 100 nA, code 55, typical corner | at most 0.15 | 0.145 |  |  | uA | trim | schematic |
| Cal source, +I_CAL against -I_CAL | high range | -1 to 1 | -0.0013 | 0.00428 | 0.0195 | % | calsource | schematic |
| Cal source, charge into T at one edge | high range, worst edge | at most 0.5 | 0.0337 | 0.0379 | 0.0456 | fC | calsource | schematic |
| Mute, largest load current at a MUTE edge | 100 kOhm and 1 pF to VMID | at most 5 | 1.88 | 3.61 | 4.07 | nA | mute | schematic |
| Trim, half step taken away by HALF, least | every code, in mean steps | at least 0.4 | 0.498 | 0.465 | 0.532 | steps | trim | schematic |
| Trim, half step taken away by HALF, largest | every code, in mean steps | at most 0.6 | 0.506 | 0.472 | 0.541 | steps | trim | schematic |
| Lock error, high range | CLK = 480 kHz, f0 by AC at the locked code | at most 1 | 0.894 | 0.259 | 0.0609 | % | lock_high | extracted |
| Lock error, low range | CLK = 120 kHz, f0 by AC at the locked code | at most 1 | 0.0297 | 3.77 | 1.70 | % | lock_low | extracted |
| Lock time, high range | EN and START together, to DONE | at most 200 | 172 | 172 | 172 | periods | lock_high | extracted |
| Lock time, low range | EN and START together, to DONE | at most 200 | 153 | 153 | 153 | periods | lock_low | extracted |
| OUT excursion during enable and calibration, high range | load resistor current, EN to MUTE's release | at most 5 | 1.27 | 1.94 | 7.54 | nA | lock_high | extracted |
| OUT excursion during enable and calibration, low range | load resistor current, EN to MUTE's release | at most 5 | 1.19 | 1.94 | 1.40 | nA | lock_low | extracted |
| RANGE away and back after a high-range lock | 1: DONE low away, back with the code kept | at least 1 | 1.00 | 1.00 | 1.00 |  | lock_high | extracted |
| RANGE away and back after a low-range lock | 1: DONE low away, back with the code kept | at least 1 | 1.00 | 1.00 | 1.00 |  | lock_low | extracted |
| Locked f0 at 2 I_CAL against I_CAL | high range, typical corner | at most 0.3 | 0.564 |  |  | % | lock_cal | extracted |
| Start-up settling, low range, with the tuner | VDD from 0 V in 10 us, CLK = 120 kHz | at most 1000 | 871 | 871 | 871 | us | lo_startup | extracted |
| Tuner testbench, failed checks | Icarus, model of the filter's phase | at most 0 | 0 |  |  |  | tuner_tb | RTL |
| Tuner reset test, unknown outputs | Icarus, CLK running and stopped | at most 0 | 0 |  |  |  | tuner_reset | RTL |
| Tuner, setup slack | routed, slow Liberty, 100 ns clock, 5% derate | at least 0 | 76.0 |  |  | ns | tuner_flow | routed |
| Tuner, hold slack | routed, slow Liberty | at least 0 | 0.464 |  |  | ns | tuner_flow | routed |
| Tuner, setup slack | routed, fast Liberty, 100 ns clock, 5% derate | at least 0 | 78.3 |  |  | ns | tuner_flow | routed |
| Tuner, hold slack | routed, fast Liberty | at least 0 | 0.097 |  |  | ns | tuner_flow | routed |
| Tuner, routing violations | detailed router | at most 0 | 0 |  |  |  | tuner_flow | routed |
| Tuner, DRC violations | KLayout deck of the kit on the final GDS | at most 0 | 0 |  |  |  | tuner_flow | routed |
| Tuner, antenna violations | routed | at most 0 | 0 |  |  |  | tuner_flow | routed |

The drawn gyrator alone:

| Parameter | Conditions | Limit | Typical | Slow | Fast | Unit | Bench | Netlist |
|---|---|---|---|---|---|---|---|---|
| Centre frequency of the drawn gyrator | 0.5 x the bias currents | at most 36 | 21.1 | 19.9 | 21.5 | kHz | gyrator | extracted |
|  | 2 x the bias currents | at least 44 | 75.6 | 71.7 | 77.2 | kHz | gyrator | extracted |

Figures that no row judges, from the same runs' logs:

| Parameter | Conditions | Typical | Slow | Fast | Unit | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| ITUNE for 40 kHz |  | 99.1 | 105 | 96.9 | nA | response | extracted |
| Q, code 00 | tuned to 40 kHz | 3.55 | 3.53 | 3.56 |  | response | extracted |
| Q, code 01 | tuned to 40 kHz | 4.27 | 4.23 | 4.30 |  | response | extracted |
| Q, code 11 | tuned to 40 kHz | 6.16 | 6.02 | 6.30 |  | response | extracted |
| Q at twice the tuned ITUNE | default code | 4.81 | 4.78 | 4.88 |  | response | extracted |
| Loop phase margin with 1 pF alone at X, worst |  | 44.7 | 43.2 | 46.8 | deg | loop | extracted ccii1 and ccii |
| Largest output excursion after power-up | VDD from 0 V in 10 us | 405 | 374 | 385 | nA | startup | extracted |
| Output within 1 nA of its final value after power-up | VDD from 0 V in 10 us | 440 | 650 | 304 | us | startup | extracted |
| Trim scale at code 0 | ITUNE = 100 nA | 0.701 | 0.699 | 0.703 |  | trim | schematic |
| Trim scale at code 127 | ITUNE = 100 nA | 1.39 | 1.39 | 1.40 |  | trim | schematic |
| Trim code nearest a scale of 1 | ITUNE = 100 nA | 55.0 | 55.0 | 54.0 |  | trim | schematic |
| Trim settling after EN rises, to 0.5% | ITUNE = 100 nA, code 55 | 228 | 440 | 472 | us | trim | schematic |
| I_CAL | high range | 5.53 | 5.19 | 5.88 | nA | calsource | schematic |
|  | low range | 1.45 | 1.36 | 1.54 | nA | calsource | schematic |
| Locked trim code, high range | CLK = 480 kHz | 52.0 | 66.0 | 49.0 |  | lock_high | extracted |
| Locked trim code, low range | CLK = 120 kHz | 38.0 | 58.0 | 31.0 |  | lock_low | extracted |
| Centre frequency at the locked code, high range | AC, HALF released | 39.6 | 40.1 | 40.0 | kHz | lock_high | extracted |
| Centre frequency at the locked code, low range | AC, HALF released | 10.00 | 10.4 | 9.83 | kHz | lock_low | extracted |
| OUT ammeter peak during enable and calibration, high range | nanosecond spikes into the 1 pF load | 1628 | 1886 | 3984 | nA | lock_high | extracted |
| OUT ammeter peak during enable and calibration, low range | nanosecond spikes into the 1 pF load | 1639 | 1886 | 3981 | nA | lock_low | extracted |
| Centre frequency locked at I_CAL | high range, typical corner | 39.6 |  |  | kHz | lock_cal | extracted |
| Centre frequency locked at 2 I_CAL | high range, typical corner | 39.9 |  |  | kHz | lock_cal | extracted |
| Tuner, flip-flops | routed | 58.0 |  |  |  | tuner_flow | routed |
| Tuner leakage, Liberty | tt, 25 C, 1.80 V | 1.60 |  |  | nW | tuner_flow | routed |
| Tuner leakage, Liberty | ff, 100 C, 1.95 V | 4234 |  |  | nW | tuner_flow | routed |
<!-- results tables: end -->

The lock_out rows come from whole-loop runs whose time step (xtrtol 7) steps over Z3's fall at EN's rise. The high range's figure at typical is therefore not valid, and the low range has not been run at a finer step.

Rows not met, each in signoff/pending with its figures (all from .ci/run on commit 010f78a, the run of the tables):
- comparator_offset (at most 0.1 mV after auto-zero over 30 samples at each corner): the worst measured sample was 0.188 mV at typical, 0.196 mV at slow and 0.194 mV at fast, 36 of the 78 measured samples missed, and 12 samples had their threshold outside the bench's +-0.2 mV staircase. doc/design_notes.md records the attempts.
- lock_error_low: 3.77% at slow and 1.70% at fast. T's level during the search sits above the level that the auto-zero stored, and each bit's 15 votes split 8 to 7 between the crossings, so a common-mode offset decides bits near lock (doc/design_notes.md, tuner and whole loop).
- lock_out_high: fails at typical as well as at fast. At EN's rise CCII3's start-up pulls Z3 toward VSS and forward-biases the mute switches' well, and the whole-loop bench's time step (xtrtol 7) steps over that event, so the tables' 1.27 nA at typical is not valid and their 7.54 nA at fast understates it.
- cal_shift: the locks at I_CAL and 2 I_CAL land one code apart (0.56%), after three recorded attempts.

The comparator's kick into T at each strobe and the common-mode offset above also set the high range's lock error, which the rows meet with up to 0.89% at typical.

Runs outside CI, recorded in doc/ with the run that made them. The first three were made before the self-tuning blocks, the half-unit conveyor references and the re-centred CCII3, and were not made again:
- Q with 0.1 pF added on every inner node of every conveyor at ss, 0 C, 1.62 V with cap low (doc/q_margin.md, `make q-margin`, extracted): Q = 6.29 at the default code against 9.1 on the first cut, and every code's step decays (worst 0.067, code 11).
- Every block's shortest bench at six crossings of process, supply, temperature and passives (doc/crossings.md, `make crossings`, extracted; doc/crossings_schematic.md holds the run on the schematic before the conveyors were drawn).
- 100 mismatch samples of f0 and Q at typical (doc/mismatch.md, `make mismatch`, extracted).
- The model beside the transistors at every corner and at slow and 70 C (doc/model.md, `make model-table`).

![Current gain of every Q code, tuned to 40 kHz](doc/response.png)

The plot comes from the response bench at typical on the extracted conveyors and gyrator (`make plots`, cells of commit b48383b).

![Floorplan of the gyrator](doc/layout.png)

The floorplan shows the drawn gyrator: CCII1 (left, mirrored), CCII2 (right) and the two plates of C1 below (`make layout-png`, which writes it with layout/gyrator.py).

### Model

The model (model/, doc/model.md) predicts the filter from simulations of its blocks at each corner: complex Rx and alpha, port admittances, the pairs' DC transfer and the ports' noise of each extracted conveyor, C1 with the drawn node A, C2 and the self-tuning blocks on T, solved as one network with VMID and VREF, with the bias block's large-signal VMID-to-VREF transfer in its distortion. The model bench runs it beside the whole filter at nominal ITUNE, and its model_f0_error and dynamic_range rows are in the tables above. doc/model.md holds the whole comparison at every corner and at slow and 70 C, written by `make model-table` with the run that made it.

### Linearity

HD3 at the output is the sum of two nearly equal parts, CCII2's third-order current through the tank and CCII3's copied by Z3, so it can lie anywhere from about -77 to -93 dBc with their relative phase. The third design review found VREF's MOS resistor behind a rise of 13 dB at 70 C (-77.7 dBc at typical and 70 C against -91.2 dBc at 27 C, tone bench, commit 6bc04c9). The resistor's gate followed VMID through the replica's 12 MOhm, and the exponential turned that swing into harmonics of VREF. A 1 pF MIM from the gate to VREF (XCG in cells/bias.spice) holds the gate-to-source voltage at 40 kHz, and the same bench now gives -91.8 dBc at typical and 70 C (tone bench, `--at temp=70`, cells of commit b48383b). The hd3 row at fast is within 3 dB of typical in the tables above.

### Enable and the self-tuning blocks

| Block | Cell | Function | Figures (rows above) |
|---|---|---|---|
| Trim | cells/trim.spice, typed out by cells/trim.py | 7-bit scale of ITUNE from 0.70 (code 0) to 1.40 (code 127) ahead of the bias block, so both ranges see it; unity near code 55; HALF high takes half a step away | trim_monotonic and trim_step at every corner and over 30 samples; trim_half_min and trim_half_max; trim_supply |
| Cal source | cells/calsource.spice | +I_CAL into T with DRVP, -I_CAL with DRVN, nothing with both low; I_CAL is a copy of IB2 (ICAL leg of the bias, IB2/10, about 5.7 nA at typical in the high range), so it follows RANGE, ITUNE and the trim | cal_imbalance, cal_charge; cal_shift in the whole loop |
| Comparator | cells/comparator.spice | samples T at STROBE's rising edge against the level stored while AZ was high; DECISION high when T was above it | comparator bench |
| Mute | cells/mute.spice | MUTE high steers Z3 to VMID and leaves OUT with leakage and the switches' charge. At EN's rise, CCII3's start-up pulls Z3 toward VSS and forward-biases the switches' well, so OUT moves by more than 5 nA and the VMID pin is pulled through its source resistance. | mute_out_peak |
| Enable | cells/bias.spice, cells/trim.spice | EN low opens the ITUNE and IREF pins and parks every mirror, so the conveyors stop | off_current at fast |
| Tuner | rtl/tuner.sv | successive approximation on one trim code for each range, the sequence above | tuner_failures (tb/tuner_tb.sv), tuner_unknowns (tb/tuner_reset_tb.sv), slack and violations of the routed block (flow/) |

CAL low switches the cal source and the comparator off and leaves their load on T only (tank_load row, both states). The filter benches hold EN high, MUTE, CAL, the drive, AZ, STROBE and HALF low, and the trim at code 55, and every row of the specification is judged with the blocks in place.

The whole-loop bench (benches/lock.py) runs the filter, extracted where drawn, with every analog block as transistors and the tuner's RTL in ngspice through d_cosim (Icarus). Each tuner output reaches its pin through a standard-cell inverter of the kit (sky130_fd_sc_hd__inv_1, transistor netlist), and CLK has 50 ns edges. EN and START rise together, and after DONE a wrapper (tb/lock_bench.sv) moves RANGE to the other range for 3 drive periods and back. The bench then applies the locked code as static pins and finds f0 by AC in the same run, as the centre bench does. The rows lock_error, lock_time, lock_out and range_switch run in each range at every corner, cal_shift compares locks at I_CAL and at twice I_CAL at typical, and lo_startup repeats the start-up bench in the low range with the tuner holding the bias in the high range first. `make lock-record` runs the high range at the six crossings, the low range at ss, 0 C, cap low, the Q codes 00 and 11 and CLK set for 36 and 44 kHz, into doc/lock_record.md. That record has not been made yet, because the eleven runs take about 20 minutes each.

![Whole-loop run, high range, typical](doc/lock.png)

The plot shows T, the trim code and MUTE in the whole-loop run at typical of .ci/run on commit 010f78a, with the range moved away and back after DONE (scripts/plot_lock.py; `make lock-plot` runs the bench again and makes it anew).

The tuner synthesises to the kit's sky130_fd_sc_hd cells (its flip-flops are counted in the figures above) and goes through the stock OpenROAD flow (flow/run.sh, CORNERS slow and fast, a 5% derate, a 100 ns clock against the real 2.08 us). Its leakage from Liberty is in the figures above: negligible at typical, but about 4.2 uW at ff, 100 C and 1.95 V, which the off-current row (analog only) does not include.

### Power-up

VDD, EN and the logic pins ramp from 0 V in 10 us. The trim's reference then charges, helped by start-up boosts that fade as each gate reaches its operating point, and the gyrator loop finds its operating point. Without MUTE, OUT carries a transient of a few hundred nanoamps (the start-up bench's output figures above). The tuner holds MUTE high for its settling count, 27 drive periods (675 us) in the high range. In the low range it starts the bias in the high range for 4 periods and holds MUTE for 4 more, so the low range settles within the same 1 ms (lo_startup row). Its figure is the moment MUTE falls, since the supply-current step at that edge is the last crossing of the settling bands.

### Mid-rail source resistance

CCII2's X current returns through VMID, so the mid-rail's source resistance adds to Rx2 and is part of L. The centre bench at typical gives 41.72 kHz with VMID driven through 1 Ohm and 40.31 kHz through the nominal 10 kOhm, so f0 is 3.5% higher from a stiff mid-rail (`signoff sim signoff/bandpass.toml centre --corner typical --samples 0 --at rmid=1,10k`, extracted, on commit 09bb5fe before the self-tuning blocks). The benches take the resistance as the parameter rmid.

### Tuning law

The centre frequency is not quite proportional to ITUNE: the tuning bench gives 0.53 and 1.87 times the nominal f0 at 0.5 and 2 times ITUNE at typical (the tuning rows in the tables above). The design review found the mid-rail resistance above to be the largest cause on the first cut. The range rows hold with margin.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| VMID | input | 0.9 V, source impedance up to 10 kOhm | mid-rail; returns CCII2's X current |
| IREF | current in | 100 nA sunk | biases the VREF resistor and the comparator; opened while EN is low |
| ITUNE | current in | 100 nA nominal, 50 to 200 nA | sets every conveyor current through the trim, so f0 follows ITUNE; opened while EN is low |
| RANGE | logic in | from the tuner | 1 selects 40 kHz, 0 divides every conveyor current by 4 for 10 kHz; the tuner's BIAS_RANGE |
| Q1, Q0 | logic in | static | CCII3 current, default code 10 |
| EN | logic in | static | 1 enables the filter; 0 turns every analog current off |
| T6..T0 | logic in | from the tuner | trim code, T6 the MSB; scale 0.70 at 0 to 1.40 at 127 |
| HALF | logic in | from the tuner | 1 takes half a trim step away, during a search |
| MUTE | logic in | | 1 steers Z3 to VMID, so OUT carries only leakage |
| CAL | logic in | | 1 powers the cal source and the comparator |
| DRVP, DRVN | logic in | | drive +I_CAL (DRVP) or -I_CAL (DRVN) into T; both low drives nothing |
| AZ | logic in | | 1 auto-zeroes the comparator on the tank at rest; must fall while STROBE is low |
| STROBE | logic in | clock | the rising edge samples T; the first strobe after AZ completes the auto-zero |
| DECISION | logic out | | 1 when T was above its stored rest level, valid from STROBE's fall to the next fall |
| IN | current in | tank node, no DC current | driven by the preamplifier, 10 MOhm to VMID and 2 pF |
| OUT | current out | CCII3 Z port through the mute | into 100 kOhm and 1 pF to VMID |

The tuner's ports:

| Pin | Direction | Function |
|---|---|---|
| CLK | clock in | 12 times the wanted centre frequency, from the sensor's transmit timer. Stop it once DONE is high, which keeps both codes. The supply figures do not include the tuner's clock power. |
| RST_N | in | 0 sets both codes to 64, DONE low and MUTE high; asynchronous, released through two flip-flops |
| EN | in | enables the filter; its rise starts the settling count |
| START | in | a rising edge calibrates the selected range, once the settling count has expired |
| RANGE | in | 1 selects the 40 kHz range; through two flip-flops |
| DECISION | in | the comparator's output; through two flip-flops |
| T[6:0], HALF, BIAS_RANGE, DRVP, DRVN, STROBE, AZ, CAL, MUTE | out | to the filter's pins of those names (BIAS_RANGE to RANGE), each from a flip-flop |
| DONE | out | 1 once the selected range is calibrated and unmuted |
| ERROR | out | 1 with DONE when the code ended at 0 or 127 |

The benches source IREF and ITUNE from the VDD supply, so the supply current includes them. They feed VMID through 10 kOhm and the logic pins through 1 kOhm with 1 us edges (benches/supplies.inc, benches/pins.inc). The off bench replaces the ideal IREF and ITUNE sources by pfet mirrors, whose output falls to zero when the filter opens its pins.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While signoff/pending lists a row, `signoff run signoff/bandpass.toml` can end in `SIGNOFF OPEN` at best, and CI prints that list. The tuner's benches also need Icarus Verilog (iverilog and ngspice's d_cosim with it), and its flow needs OpenROAD with its flow scripts at `$FLOW_HOME`, Yosys and KLayout. `make layout` draws the cells that both configurations extract, and `make test` builds it and extracts it first.

On a fresh machine:

```
make        # installs the Python packages, then runs the main benches at typical and prints their figures
make test   # the CI check: the layout, unit tests, then signoff run on every configuration in signoff/
```

Other targets:

```
make bench BENCH=response CORNER=slow   # one bench at one corner
make rx-sweep                           # Rx against the Y common mode at slow and fast, into doc/rx_sweep.md
make plots                              # the response plot, into doc/response.png
make layout                             # the drawn cells ccii, ccii1 and gyrator, into build/gds/
make layout-png                         # the floorplan, into doc/layout.png
make model-table                        # the model bench at every corner, into doc/model.md
make tables                             # the results tables of this page and the datasheet, from the last make test
make datasheet-plots                    # the datasheet's curves into doc/ (about 15 min; needs make model-table and make mismatch first)
make q-margin                           # Q with 0.1 pF on every inner node at the worst crossing, into doc/q_margin.md
make crossings                          # every block's shortest bench at the six crossings, into doc/crossings.md
make mismatch                           # 100 mismatch samples of f0 and Q at typical, into doc/mismatch.md
make lock-record                        # the whole loop at the crossings, Q codes 00 and 11 and CLK for 36 and 44 kHz, into doc/lock_record.md
make lock-plot                          # a whole-loop run at typical, into doc/lock.png
```

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one block a file: ccii, ccii1, bias, gyrator, bandpass, calsource, comparator, mute (hand-written SPICE), and trim (typed out by cells/trim.py) |
| layout/ | the klayout.db script that draws ccii, ccii1 and gyrator |
| model/ | the model of errors and noise (Python, numpy and scipy) |
| rtl/ | the tuner (SystemVerilog) |
| tb/ | the tuner's testbench and reset test (Icarus), and its wrapper for the whole-loop bench |
| flow/ | the tuner's configuration, constraints and script for the stock OpenROAD flow |
| benches/ | ngspice decks, the shared fixture, the command benches (loop margin, model, whole loop, the tuner's testbench, reset test and flow) |
| signoff/ | the two configurations (bandpass, gyrator), the locked limits and the pending list |
| sim/ | configurations for the runs outside CI (crossings, Q margin, datasheet curves) and the blocks' own working configurations |
| scripts/ | gathering and plotting scripts for the recorded runs, the CI driver |
| tests/ | unit tests of the measurement scripts, their cases, and the planted faults |
| doc/ | design review table, design notes, recorded sweeps |
