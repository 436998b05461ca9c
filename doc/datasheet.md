# atika-gyre: microwatt current-mode band-pass filter

atika-gyre is a second-order current-mode band-pass filter IP on SKY130 for the receive path of an ultrasonic proximity sensor. The high range selects the 40 kHz echo of a piezo transducer and the low range 10 kHz vibration. The filter draws 4.02 uA from 1.8 V at typical with CAL low and CLK stopped, reference and tuning currents included, and 3.7 nA with EN low at the fast corner. The figures in this section come from `.ci/run` on commit 010f78a, as the tables below.

- Centre frequency set by one tuning current ITUNE, through a 7-bit trim of 0.70 to 1.40, 21 to 76 kHz in the high range and 5.7 to 21 kHz in the low range over 0.5 to 2 times its nominal 100 nA (typical)
- Q of 3.55 to 6.16 in four steps from two static pins, 4.74 at the default code (typical)
- Passband current gain of -0.3 dB and HD3 of -89 dBc for a 5 nA peak tone at 40 kHz
- Output noise of 0.33 nA rms from 32 to 48 kHz at the slow corner and 70 C
- Tunes itself to the transmit clock: a SystemVerilog tuner runs a cal source, an auto-zeroed comparator, a 7-bit trim and mute switches, and locks f0 to CLK/12 in either range within 200 drive periods with OUT muted; the low range's lock error at slow and fast and the high range's OUT excursion at typical and fast are still open (tables below)
- nfet_01v8, pfet_01v8 and cap_mim_m3_1 alone, every device in weak inversion

## Function

The resonator is a parallel tank on the input node T. Its inductor is a gyrator of two rail-to-rail CCII+ conveyors (CCII1, CCII2) and the grounded MIM capacitor C1, and the tank capacitor C2 sits on T. The X-port resistance of each conveyor, Rx = 2 n UT / (K I_T), follows its bias current, and every conveyor current follows ITUNE, so the centre frequency follows ITUNE too. A third conveyor (CCII3) loads the tank through its X port to set Q and copies the tank current to OUT. The RANGE pin divides every conveyor current by 4, which moves the centre frequency from 40 kHz to 10 kHz at the same ITUNE. The Q pins set the current of CCII3 alone, so they move Q and leave the centre frequency almost unchanged (40.03 to 39.98 kHz over the four codes at typical, response bench, extracted).

```
          ITUNE  IREF  RANGE  Q1  Q0         VMID
            |     |      |     |   |           |
          +-v-----v------v-----v---v-----------v-+
          |                 bias                  |  VREF: VMID through a MOS resistor
          +--+---------+---------+-----------+----+  and a MIM capacitor
          IB1|      IB2|      IB3|       VREF|
      +------v---------v----+    |           |
      | gyrator             |    |   CCII3   |
      |  CCII1      CCII2   |    +--> Y3 = VREF
      |  Y1 = VREF  Y2 = A  |         X3 = T
      |  X1 = T     X2 = VMID         Z3 = OUT --> OUT
      |  Z1 = A     Z2 = T  |
      |  C1 from A to VSS   |
      +----------+----------+
                 |
  IN ------------+------ T ------ C2 to VSS
```

The gyrator presents L = C1 Rx1 (Rx2 + R_MID) / (alpha1 alpha2) at T, where R_MID is the source resistance of the mid-rail, because CCII2's X current returns through VMID. The output current is inverted at the centre frequency.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| VMID | input | 0.9 V | mid-rail; returns CCII2's X current |
| IREF | current in | 100 nA sunk | biases the VREF resistor and the comparator |
| ITUNE | current in | 50 to 200 nA, 100 nA nominal | sets every conveyor current through the trim |
| RANGE | logic in | from the tuner | 1 selects the 40 kHz range, 0 the 10 kHz range |
| Q1, Q0 | logic in | static | current of CCII3, default code 10 |
| EN | logic in | static | 1 enables the filter; 0 turns every analog current off, the ITUNE and IREF pins opened |
| T6..T0 | logic in | from the tuner | trim code, T6 the MSB: ITUNE scaled by 0.70 at code 0 to 1.40 at code 127 |
| HALF | logic in | from the tuner | 1 takes half a trim step away while the tuner searches |
| MUTE | logic in | | 1 steers CCII3's Z current to VMID, so OUT carries only leakage |
| CAL | logic in | | 1 powers the cal source and the comparator |
| DRVP, DRVN | logic in | | +I_CAL (DRVP) or -I_CAL (DRVN) into the tank node; both low drive nothing |
| AZ | logic in | | 1 auto-zeroes the comparator on the tank at rest; falls while STROBE is low |
| STROBE | logic in | clock | the rising edge samples the tank node; the first strobe after AZ completes the auto-zero |
| DECISION | logic out | | 1 when the tank node was above its stored rest level, valid from STROBE's fall to the next fall |
| IN | current in | tank node T, no DC current | signal input from the preamplifier |
| OUT | current out | CCII3 Z port through the mute | signal output, inverted at f0 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Mid-rail VMID | | 0.9 | | V |
| Mid-rail source resistance | | 10 | 10 | kOhm |
| Reference current IREF | | 100 | | nA |
| Tuning current ITUNE | 50 | 100 | 200 | nA |
| Source at IN, resistance to VMID | | 10 | | MOhm |
| Source at IN, capacitance to VSS | | 2 | | pF |
| Load at OUT, to VMID | | 100 kOhm and 1 pF in parallel | | |

RANGE, the Q pins, EN and the trim are static. The testbenches drive every logic pin through 1 kOhm with 1 us edges, source IREF and ITUNE from VDD, and feed VMID through the mid-rail source resistance (10 kOhm unless stated). Figure 4 gives the centre frequency against that resistance.

## Electrical characteristics

Conditions are VDD, VMID, IREF, ITUNE, source and load as in the operating conditions, high range, default Q code, EN high, MUTE, CAL and the drive low, and the trim at code 55, unless stated. A testbench that is tuned to 40 kHz searches ITUNE inside its own run. Typ is the typical corner, and Min and Max are taken over the typical, slow and fast corners; a row with mismatch samples shows its worst sample or its statistic:

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.8 | 27 | typical |
| slow | ss | 1.62 | 0 | high |
| fast | ff | 1.98 | 70 | low |

In the Netlist column, extracted means that CCII1 (cell ccii1), CCII2 and CCII3 (cell ccii) and the gyrator ran from their extracted layouts (Magic, capacitance only), while bias, trim, cal source, comparator, mute and C2 ran from their schematics. signoff labels these rows "on the schematic" because those blocks have no layout. Every run's cells file was checked with scripts/check_extracted.py. The Limit column gives the specification's limit for the rows of the specification, and the project's own limit for the rows of our own.

<!-- results tables: begin -->
Written by scripts/results_tables.py (`make tables`) from `signoff run signoff/bandpass.toml` and `signoff run signoff/gyrator.toml` on commit 010f78a (.ci/run on a clean clone; later commits change no simulated file).

Rows of the specification:

| Parameter | Conditions | Limit | Min | Typ | Max | Unit | Bench | Netlist |
|---|---|---|---|---|---|---|---|---|
| Centre frequency, high range | ITUNE = 50 nA | at most 36 | 20.0 | 21.2 | 21.7 | kHz | tuning | extracted |
|  | ITUNE = 200 nA | at least 44 | 71.7 | 75.6 | 77.2 | kHz | tuning | extracted |
|  | ITUNE = 100 nA, typical corner | 38 to 42 |  | 40.3 |  | kHz | centre | extracted |
| Centre frequency, low range | ITUNE = 50 nA | at most 9 | 5.27 | 5.68 | 5.81 | kHz | tuning | extracted |
|  | ITUNE = 200 nA | at least 11 | 19.9 | 21.1 | 21.5 | kHz | tuning | extracted |
| Mismatch of the centre frequency, sigma/mean | 30 samples, typical corner | at most 0.03 |  | 0.0187 |  |  | centre | extracted |
| Q | tuned to 40 kHz | 3.5 to 7 | 4.68 | 4.74 | 4.80 |  | response | extracted |
| Step decay ratio, late ringing over first cycle | tuned to 40 kHz, 5 nA step | at most 0.1 | 0.00459 | 0.00495 | 0.00525 |  | response | extracted |
| Passband current gain | 5 nA peak at 40 kHz, tuned | -6 to 6 | -0.444 | -0.297 | -0.215 | dB | tone | extracted |
| HD3 | 5 nA peak at 40 kHz, tuned | at most -36 | -91.3 | -89.3 | -89.3 | dBc | tone | extracted |
| Output noise current, 32 to 48 kHz | tuned to 40 kHz, slow corner at 70 C | at most 0.6 |  | 0.329 |  | nA | noise | extracted |
| Supply current | typical corner | at most 4.5 |  | 4.02 |  | uA | supply | extracted |
| Centre-frequency shift, VDD from 1.62 to 1.98 V (stretch) | ITUNE = 100 nA | at most 2 | 0.92 | 1.04 | 1.28 | % | supply_shift | extracted |
| Conveyor loop phase margin, worst | each conveyor at its filter bias and load, both ranges | at least 45 | 90.7 | 90.7 | 90.9 | deg | loop | extracted ccii1 and ccii |
| Start-up settling | VDD from 0 V in 10 us | at most 1000 | 489 | 489 | 618 | us | startup | extracted |
| Model centre-frequency error | ITUNE = 100 nA, model against transistors | at most 3 | 0.289 | 0.649 | 0.946 | % | model | model and extracted |
| Dynamic range at 1% THD (stretch) | ITUNE = 100 nA, output at 1% THD over the noise from 32 to 48 kHz | at least 26 | 41.4 | 41.5 | 41.5 | dB | model | model |

Rows of our own:

| Parameter | Conditions | Limit | Min | Typ | Max | Unit | Bench | Netlist |
|---|---|---|---|---|---|---|---|---|
| Centre frequency, low range | ITUNE = 100 nA | 8 to 12.5 | 10.3 | 11.0 | 11.2 | kHz | tuning | extracted |
| Peak current gain, low range | ITUNE = 100 nA | -6 to 6 | -2.21 | -1.88 | -1.73 | dB | tuning | extracted |
| Step decay ratio, worst of the four Q codes | tuned to 40 kHz | at most 0.1 | 0.0154 | 0.0169 | 0.0185 |  | response | extracted |
| Step decay ratio, low range | ITUNE = 100 nA | at most 0.1 | 0.00158 | 0.00194 | 0.00241 |  | response | extracted |
| Y-to-X error of each conveyor | Y from 0.1 V to VDD - 0.1 V | at most 50 | 14.7 | 15.8 | 16.4 | mV | follow | extracted, each conveyor |
| CCII1's Rz over its Rx | 40 kHz | at least 100 | 146 | 149 | 153 |  | rz | extracted ccii1 |
| Supply current, tuned, worst Q code (stretch) | ITUNE tuned to 40 kHz | at most 4.5 | 4.28 | 4.28 | 4.40 | uA | supply_tuned | extracted |
| Supply current with EN low | compliant ITUNE and IREF sources, fast corner | at most 10 |  | 3.72 |  | nA | off | extracted |
| Capacitance added to T by the cal source and comparator | 40 kHz, CAL low or high | at most 0.2 | 0.0477 | 0.0493 | 0.05 | pF | tank_load | schematic |
| Trim, smallest step | every code, in % of the scale | at least 0 | 0.346 | 0.352 | 0.356 | % | trim | schematic |
|  | 30 samples, typical corner | at least 0 |  | 0.132 |  | % | trim | schematic |
| Trim, largest step | every code, in % of the scale | at most 1 | 0.855 | 0.867 | 0.886 | % | trim | schematic |
|  | 30 samples, typical corner | at most 1 |  | 0.912 |  | % | trim | schematic |
| Trim, supply current | ITUNE = 100 nA, code 55, typical corner | at most 0.15 |  | 0.145 |  | uA | trim | schematic |
| Cal source, +I_CAL against -I_CAL | high range | -1 to 1 | -0.0013 | -0.0013 | 0.0195 | % | calsource | schematic |
| Cal source, charge into T at one edge | high range, worst edge | at most 0.5 | 0.0337 | 0.0337 | 0.0456 | fC | calsource | schematic |
| Mute, largest load current at a MUTE edge | 100 kOhm and 1 pF to VMID | at most 5 | 1.88 | 1.88 | 4.07 | nA | mute | schematic |
| Trim, half step taken away by HALF, least | every code, in mean steps | at least 0.4 | 0.465 | 0.498 | 0.532 | steps | trim | schematic |
| Trim, half step taken away by HALF, largest | every code, in mean steps | at most 0.6 | 0.472 | 0.506 | 0.541 | steps | trim | schematic |
| Lock error, high range | CLK = 480 kHz, f0 by AC at the locked code | at most 1 | 0.0609 | 0.894 | 0.894 | % | lock_high | extracted |
| Lock error, low range | CLK = 120 kHz, f0 by AC at the locked code | at most 1 | 0.0297 | 0.0297 | 3.77 | % | lock_low | extracted |
| Lock time, high range | EN and START together, to DONE | at most 200 | 172 | 172 | 172 | periods | lock_high | extracted |
| Lock time, low range | EN and START together, to DONE | at most 200 | 153 | 153 | 153 | periods | lock_low | extracted |
| OUT excursion during enable and calibration, high range | load resistor current, EN to MUTE's release | at most 5 | 1.27 | 1.27 | 7.54 | nA | lock_high | extracted |
| OUT excursion during enable and calibration, low range | load resistor current, EN to MUTE's release | at most 5 | 1.19 | 1.19 | 1.94 | nA | lock_low | extracted |
| RANGE away and back after a high-range lock | 1: DONE low away, back with the code kept | at least 1 | 1.00 | 1.00 | 1.00 |  | lock_high | extracted |
| RANGE away and back after a low-range lock | 1: DONE low away, back with the code kept | at least 1 | 1.00 | 1.00 | 1.00 |  | lock_low | extracted |
| Locked f0 at 2 I_CAL against I_CAL | high range, typical corner | at most 0.3 |  | 0.564 |  | % | lock_cal | extracted |
| Start-up settling, low range, with the tuner | VDD from 0 V in 10 us, CLK = 120 kHz | at most 1000 | 871 | 871 | 871 | us | lo_startup | extracted |
| Tuner testbench, failed checks | Icarus, model of the filter's phase | at most 0 |  | 0 |  |  | tuner_tb | RTL |
| Tuner reset test, unknown outputs | Icarus, CLK running and stopped | at most 0 |  | 0 |  |  | tuner_reset | RTL |
| Tuner, setup slack | routed, slow Liberty, 100 ns clock, 5% derate | at least 0 |  | 76.0 |  | ns | tuner_flow | routed |
| Tuner, hold slack | routed, slow Liberty | at least 0 |  | 0.464 |  | ns | tuner_flow | routed |
| Tuner, setup slack | routed, fast Liberty, 100 ns clock, 5% derate | at least 0 |  | 78.3 |  | ns | tuner_flow | routed |
| Tuner, hold slack | routed, fast Liberty | at least 0 |  | 0.097 |  | ns | tuner_flow | routed |
| Tuner, routing violations | detailed router | at most 0 |  | 0 |  |  | tuner_flow | routed |
| Tuner, DRC violations | KLayout deck of the kit on the final GDS | at most 0 |  | 0 |  |  | tuner_flow | routed |
| Tuner, antenna violations | routed | at most 0 |  | 0 |  |  | tuner_flow | routed |

The drawn gyrator alone:

| Parameter | Conditions | Limit | Min | Typ | Max | Unit | Bench | Netlist |
|---|---|---|---|---|---|---|---|---|
| Centre frequency of the drawn gyrator | 0.5 x the bias currents | at most 36 | 19.9 | 21.1 | 21.5 | kHz | gyrator | extracted |
|  | 2 x the bias currents | at least 44 | 71.7 | 75.6 | 77.2 | kHz | gyrator | extracted |

Figures that no row judges, from the same runs' logs:

| Parameter | Conditions | Min | Typ | Max | Unit | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| ITUNE for 40 kHz |  | 96.9 | 99.1 | 105 | nA | response | extracted |
| Q, code 00 | tuned to 40 kHz | 3.53 | 3.55 | 3.56 |  | response | extracted |
| Q, code 01 | tuned to 40 kHz | 4.23 | 4.27 | 4.30 |  | response | extracted |
| Q, code 11 | tuned to 40 kHz | 6.02 | 6.16 | 6.30 |  | response | extracted |
| Q at twice the tuned ITUNE | default code | 4.78 | 4.81 | 4.88 |  | response | extracted |
| Loop phase margin with 1 pF alone at X, worst |  | 43.2 | 44.7 | 46.8 | deg | loop | extracted ccii1 and ccii |
| Largest output excursion after power-up | VDD from 0 V in 10 us | 374 | 405 | 405 | nA | startup | extracted |
| Output within 1 nA of its final value after power-up | VDD from 0 V in 10 us | 304 | 440 | 650 | us | startup | extracted |
| Trim scale at code 0 | ITUNE = 100 nA | 0.699 | 0.701 | 0.703 |  | trim | schematic |
| Trim scale at code 127 | ITUNE = 100 nA | 1.39 | 1.39 | 1.40 |  | trim | schematic |
| Trim code nearest a scale of 1 | ITUNE = 100 nA | 54.0 | 55.0 | 55.0 |  | trim | schematic |
| Trim settling after EN rises, to 0.5% | ITUNE = 100 nA, code 55 | 228 | 228 | 472 | us | trim | schematic |
| I_CAL | high range | 5.19 | 5.53 | 5.88 | nA | calsource | schematic |
|  | low range | 1.36 | 1.45 | 1.54 | nA | calsource | schematic |
| Locked trim code, high range | CLK = 480 kHz | 49.0 | 52.0 | 66.0 |  | lock_high | extracted |
| Locked trim code, low range | CLK = 120 kHz | 31.0 | 38.0 | 58.0 |  | lock_low | extracted |
| Centre frequency at the locked code, high range | AC, HALF released | 39.6 | 39.6 | 40.1 | kHz | lock_high | extracted |
| Centre frequency at the locked code, low range | AC, HALF released | 9.83 | 10.00 | 10.4 | kHz | lock_low | extracted |
| OUT ammeter peak during enable and calibration, high range | nanosecond spikes into the 1 pF load | 1628 | 1628 | 3984 | nA | lock_high | extracted |
| OUT ammeter peak during enable and calibration, low range | nanosecond spikes into the 1 pF load | 1639 | 1639 | 3981 | nA | lock_low | extracted |
| Centre frequency locked at I_CAL | high range, typical corner |  | 39.6 |  | kHz | lock_cal | extracted |
| Centre frequency locked at 2 I_CAL | high range, typical corner |  | 39.9 |  | kHz | lock_cal | extracted |
| Tuner, flip-flops | routed |  | 58.0 |  |  | tuner_flow | routed |
| Tuner leakage, Liberty | tt, 25 C, 1.80 V |  | 1.60 |  | nW | tuner_flow | routed |
| Tuner leakage, Liberty | ff, 100 C, 1.95 V |  | 4234 |  | nW | tuner_flow | routed |
<!-- results tables: end -->

The OUT excursion rows come from whole-loop runs whose time step (xtrtol 7) steps over Z3's fall at EN's rise (Power-up and enable). The high range fails at typical as well as at fast, and the low range has not been run at a finer step.

The slow corner runs 0 C, so the rows above that hold at every corner do not show 70 C with slow transistors. The output noise row is the one run there.

On commit 685c924, before the self-tuning blocks, the mid-rail sweep of Figure 4 gave the centre frequency at ITUNE = 100 nA at the other corners too, 38.36 kHz at slow and 40.93 kHz at fast (centre bench, 10 kOhm, extracted), and the 100-sample run of `make mismatch` gave a sigma/mean of 0.016 for the centre frequency and 0.033 for Q at the default code. Neither was run again.

## Typical performance curves

Figures 1 to 8 are written by scripts/plot_datasheet.py from `make datasheet-plots`, which runs the benches named in each caption through `signoff sim` (sim/datasheet.toml adds the datasheet's own benches to signoff/bandpass.toml). Each PNG names its generator and runs in a text chunk. The runs were made on commit 685c924, with uncommitted changes to documents and tests only, whose cells are those of commit 09bb5fe, in about 15 minutes on two cores. They predate the self-tuning blocks, the half-unit conveyor references and the re-centred CCII3, and were not made again; the tables above hold the present figures.

![Current gain of every Q code in both ranges](gain.png)

Figure 1. Current gain of every Q code. High range tuned to 40 kHz (response bench) and low range at ITUNE = 100 nA (itune_sweep bench), typical, extracted.

![Centre frequency against ITUNE](tuning_f0.png)

Figure 2. Centre frequency against ITUNE in both ranges at the default Q code, with the ranges that the tuning must cover in grey. itune_sweep bench at typical, slow and fast, extracted.

![Q against ITUNE](tuning_q.png)

Figure 3. Q against ITUNE in both ranges at the default Q code. itune_sweep bench at typical, slow and fast, extracted.

![Centre frequency against the mid-rail source resistance](mid_rail.png)

Figure 4. Centre frequency at ITUNE = 100 nA against the source resistance of VMID (parameter rmid, 1 Ohm standing in for 0). centre bench at typical, slow and fast, extracted.

![Output noise spectrum](noise.png)

Figure 5. Output noise current density, tuned to 40 kHz, with the 32 to 48 kHz band of the noise row in grey. noise_spectrum bench at the slow corner and 70 C, extracted.

![THD against input amplitude](thd.png)

Figure 6. THD (harmonics 2 to 5) of a 40 kHz tone against its peak amplitude, tuned to 40 kHz. thd bench at typical, slow and fast, extracted. The dashed curves are the model's at nominal ITUNE, from the model bench's runs of `make model-table` at the same corners.

![Step response](step.png)

Figure 7. Output current after a 5 nA input step at the default Q code, high range tuned to 40 kHz and low range at ITUNE = 100 nA. step bench at typical, extracted.

![Histogram of the centre frequency over 100 mismatch samples](mismatch_f0.png)

Figure 8. Centre frequency at ITUNE = 100 nA over 100 mismatch samples with signoff's fixed seeds 1 to 100. centre bench at typical, extracted, from the run of `make mismatch` on commit 09bb5fe.

![Floorplan of the gyrator](layout.png)

Figure 9. Floorplan of the drawn gyrator: CCII1 (left, mirrored), CCII2 (right) and the two plates of C1 below. Written by layout/gyrator.py (`make layout-png`).

## Application notes

### Q against range and tuning

The conveyor poles and the centre frequency both scale with the conveyor currents, so the excess phase of the gyrator loop stays nearly constant over tuning and range. The 10 MOhm of the source does not scale, so its share of the tank's loss grows as the conveyor currents fall, and Q falls in the low range and at low ITUNE (Figure 3). At the default code Q ran from 4.50 to 4.84 over the high range and from 3.74 to 4.63 over the low range, across the three corners (Figure 3, commit 685c924). A source of lower resistance lowers Q further.

### Mid-rail source resistance

The mid-rail's source resistance adds to Rx2 and is part of L. At typical the centre frequency was 41.72 kHz from a stiff mid-rail (1 Ohm), 40.31 kHz through the nominal 10 kOhm and 39.01 kHz through 20 kOhm, so it falls by about 0.34% for each kOhm (Figure 4, commit 685c924). The tuning rows were run at 10 kOhm.

### Tuning law

The centre frequency is not quite proportional to ITUNE. At typical it is 0.53 and 1.87 times its nominal value at 0.5 and 2 times ITUNE (tuning rows above). On the first cut the mid-rail resistance above was the largest cause, ahead of the onset of moderate inversion in CCII2's pair and drain-voltage errors in the mirrors that set the conveyor currents.

### Linearity

With the filter tuned to 40 kHz, the THD of a tone at the centre frequency reaches 1% near 66 nA peak at all three corners (Figure 6). The passband gain is then about 0.6 dB below its small-signal value at 50 nA and 2.4 to 2.7 dB below at 100 nA. Below 200 nA the second harmonic dominates. HD2 is -58 to -59 dBc at 5 nA, and it falls by only 2 to 4 dB from 5 to 2 nA, so it does not follow the square law there. That floor was not broken down. The thd bench gives the same HD3 at 5 nA as the tone bench, within 0.03 dB. The model reaches 1% THD at 47 to 51 nA peak at nominal ITUNE (model bench, doc/model.md), below the transistors' 66 nA tuned to 40 kHz. That difference was not broken down. The figures in this paragraph come from the runs of Figure 6 on commit 685c924, before the self-tuning blocks. On commit b48383b the tone bench gives HD3 of -89.3, -90.4 and -91.3 dBc at typical, slow and fast (tables above), after the VREF resistor's gate was tied to VREF by a capacitor; before that change HD3 at fast was 12 dB above typical.

### Enable and calibration timing

The tuner (rtl/tuner.sv) runs from CLK at 12 times the wanted centre frequency and counts every wait in CLK cycles, so the sequence lasts the same number of drive periods in both ranges.

| Step | High range | Low range |
|---|---|---|
| MUTE after EN rises | 27 periods (675 us) | 4 periods with the bias in the high range, 4 in the low range (800 us) |
| auto-zero, from START or the end of the count | 12 periods | 12 periods |
| search: 7 bits of 10 periods' settling and 15 decisions | 122.5 periods | 122.5 periods |
| drain, then DONE and MUTE low | 10 periods | 10 periods |
| EN and START together, to DONE | about 172 periods (4.3 ms) | about 152 periods (15 ms) |

The search rounds to the nearest trim code through a half step that HALF takes away during the decisions, and each range keeps its own code. The lock error, lock time, OUT excursion and range-switch rows in the tables above come from the whole-loop bench, which runs the extracted filter with every analog block as transistors and the tuner's RTL through d_cosim at each corner, and measures f0 by AC at the locked code. The lock error budget is half a trim step (0.25 to 0.34% of f0), the comparator's offset after auto-zero, compression at I_CAL and the drive's 5th and 7th harmonics (0.12% at Q 4.7 and 0.21% at code 00, computed). `make lock-record` runs the crossings, the Q codes 00 and 11 and CLK set for 36 and 44 kHz into doc/lock_record.md; that record has not been made yet.

A lock draws more than the supply row, because the cal source, the comparator and the clocked tuner all run during it. Stop CLK once DONE is high, so that the tuner draws only leakage. A held code keeps f0 only near the temperature of its lock, since Rx follows the thermal voltage at a fixed ITUNE. Repeat the lock after the temperature has moved, or supply ITUNE in proportion to absolute temperature.

![Whole-loop run, high range, typical](lock.png)

Figure 10. A whole-loop run at typical in the high range: T, the trim code and MUTE against time, with RANGE moved to the low range and back after DONE (lock_high of .ci/run on commit 010f78a, scripts/plot_lock.py; `make lock-plot` makes it anew).

### Power-up and enable

After VDD, EN and the logic pins ramp from 0 V in 10 us, the trim's reference charges with the help of start-up boosts and the gyrator loop finds its operating point. OUT carries a transient of up to 400 nA (typical), and the start-up row and the output settling figures above give the times, within 621 us at every corner. The tuner's MUTE holds OUT for its settling count after EN rises. At EN's rise, though, CCII3's start-up pulls Z3 toward VSS and forward-biases the well of the mute switches, so OUT moves by more than 5 nA and the VMID pin is pulled through its source resistance. With EN low the ITUNE and IREF pins are opened and every analog current stops, so the references' sources carry nothing; the filter then draws 3.7 nA at the fast corner (off bench, with pfet-mirror sources for ITUNE and IREF).
