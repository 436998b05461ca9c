# atika-gyre: microwatt current-mode band-pass filter

atika-gyre is a second-order current-mode band-pass filter IP on SKY130 for the receive path of an ultrasonic proximity sensor. It selects the 40 kHz echo of a piezo transducer in its high range and 10 kHz vibration in its low range, and draws 4.1 uA from 1.8 V at typical (supply bench, extracted). The resonator is a parallel tank on the input node. Its inductor is a gyrator of two rail-to-rail CCII+ conveyors and a grounded MIM capacitor, and a third conveyor loads the tank through its X port to set Q and copies the tank current to the output. Every conveyor current follows ITUNE, so the centre frequency does too. All devices are nfet_01v8, pfet_01v8 and cap_mim_m3_1, in weak inversion. The datasheet, with every characteristic over the corners and the main curves, is doc/datasheet.md.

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

## Results

The figures below come from one `signoff run signoff/bandpass.toml` on commit 09bb5fe, with no mismatch except the 30-sample row, and the two model rows from the model bench on commit 685c924 (`make model-table`). CCII1 (cell ccii1), CCII2 and CCII3 (cell ccii) and the gyrator run from their extracted layouts (Magic, capacitance only), and bias and C2 run from their schematics. signoff labels each row "on the schematic" because bias has no layout. The runs' cells files show the extraction, and `make test` fails if any drawn cell ran from its schematic (scripts/check_extracted.py). Corners: typical is tt, 1.8 V, 27 C; slow is ss, 1.62 V, 0 C, resistors and capacitors high; fast is ff, 1.98 V, 70 C, resistors and capacitors low. A bench that tunes to 40 kHz searches ITUNE inside its own run. The Netlist column says where each figure came from.

| Row | Bench | Netlist | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|---|
| High range, f0 at 0.5 x ITUNE (kHz) | tuning | extracted | at most 36 | 21.1 | 20.0 | 21.4 |
| High range, f0 at 2 x ITUNE (kHz) | tuning | extracted | at least 44 | 75.7 | 72.1 | 77.1 |
| Low range, f0 at 0.5 x ITUNE (kHz) | tuning | extracted | at most 9 | 5.63 | 5.25 | 5.72 |
| Low range, f0 at 2 x ITUNE (kHz) | tuning | extracted | at least 11 | 21.1 | 20.0 | 21.4 |
| f0 at nominal ITUNE (kHz) | centre | extracted | 38 to 42, typical | 40.31 | | |
| Passband gain, 5 nA tone at 40 kHz (dB) | tone | extracted | -6 to 6 | -0.93 | -1.05 | -0.85 |
| Q at 40 kHz, default code | response | extracted | 3.5 to 7 | 4.74 | 4.70 | 4.79 |
| Step decay ratio | response | extracted | at most 0.1 | 0.0051 | 0.0049 | 0.0053 |
| Conveyor loop phase margin, worst (deg) | loop | extracted | at least 45 | 91.0 | 90.9 | 91.1 |
| Start-up settling (us) | startup | extracted | at most 1000 | 394 | 415 | 366 |
| Supply current, high range (uA) | supply | extracted | at most 4.5, typical | 4.07 | | |
| Output noise, 32 to 48 kHz (nA rms) | noise | extracted | at most 0.6, slow at 70 C | | 0.306 | |
| HD3, 5 nA tone at 40 kHz (dBc) | tone | extracted | at most -36 | -91.2 | -92.0 | -79.4 |
| f0 mismatch sigma/mean, 30 samples | centre | extracted | at most 0.03, typical | 0.0171 | | |
| Model f0 error (%) | model | model against extracted | at most 3 | 0.81 | 0.74 | 0.89 |
| Dynamic range at 1% THD (dB), stretch | model | model | at least 26 | 41.1 | 41.1 | 41.0 |
| f0 shift from 1.62 to 1.98 V (%), stretch | supply_shift | extracted | at most 2 | 0.70 | 0.91 | 0.59 |

Rows of our own, from the design review:

| Row | Bench | Netlist | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|---|
| Y-to-X error, Y from 0.1 V to VDD - 0.1 V (mV) | follow | extracted, each conveyor | at most 50 | 15.9 | 16.4 | 14.7 |
| Low range, f0 at nominal ITUNE (kHz) | tuning | extracted | 8 to 12.5 | 10.94 | 10.27 | 11.11 |
| Low range, peak gain at nominal ITUNE (dB) | tuning | extracted | -6 to 6 | -2.47 | -2.81 | -2.31 |
| Worst step decay ratio of the four Q codes | response | extracted | at most 0.1 | 0.0176 | 0.0166 | 0.0186 |
| Low range, step decay ratio | response | extracted | at most 0.1 | 0.0020 | 0.0025 | 0.0020 |
| CCII1's Rz over its Rx at 40 kHz | rz | extracted ccii1 | at least 100 | 149 | 152 | 145 |

The drawn gyrator alone has its own configuration (`signoff run signoff/gyrator.toml`, which ends in SIGNOFF PASS on the same commit: DRC, LVS, extraction, both rows and the planted layout fault). Its bench feeds IB1 and IB2 from bench sources at half and twice their nominal values (84.6 and 112.8 nA at typical), with the filter's tank and CCII3 on T.

| Row | Bench | Netlist | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|---|
| f0 at 0.5 x the bias currents (kHz) | gyrator | extracted | at most 36 | 21.1 | 19.9 | 21.4 |
| f0 at 2 x the bias currents (kHz) | gyrator | extracted | at least 44 | 75.7 | 71.8 | 77.2 |

The same runs also printed these figures, which no row judges:

| Figure | Bench | Typical | Slow | Fast |
|---|---|---|---|---|
| ITUNE for 40 kHz (nA) | response | 99.2 | 104.6 | 97.6 |
| Q of codes 00, 01, 10, 11 | response | 3.54, 4.26, 4.74, 6.17 | 3.53, 4.24, 4.70, 6.07 | 3.55, 4.29, 4.79, 6.30 |
| Q at 2 x the tuned ITUNE | response | 4.78 | 4.77 | 4.84 |
| Loop phase margin with 1 pF alone at X, worst (deg) | loop | 45.6 | 44.1 | 47.6 |
| Largest output excursion after power-up (nA) | startup | 424 | 526 | 295 |
| Output within 1 nA of its final value (us) | startup | 414 | 446 | 385 |

Runs outside CI, recorded in doc/ with the run that made them:
- Q with 0.1 pF added on every inner node of every conveyor at ss, 0 C, 1.62 V with cap low (doc/q_margin.md, `make q-margin`, extracted): Q = 6.29 at the default code against 9.1 on the first cut, and every code's step decays (worst 0.067, code 11).
- Every block's shortest bench at six crossings of process, supply, temperature and passives (doc/crossings.md, `make crossings`, extracted; doc/crossings_schematic.md holds the run on the schematic before the conveyors were drawn).
- 100 mismatch samples of f0 and Q at typical (doc/mismatch.md, `make mismatch`, extracted).

![Current gain of every Q code, tuned to 40 kHz](doc/response.png)

The plot comes from the response bench at typical on the extracted conveyors and gyrator (`make plots`).

![Floorplan of the gyrator](doc/layout.png)

The floorplan shows the drawn gyrator: CCII1 (left, mirrored), CCII2 (right) and the two plates of C1 below (`make layout-png`, which writes it with layout/gyrator.py).

### Model

The model (model/, doc/model.md) predicts the filter from simulations of its blocks at each corner: complex Rx and alpha, port admittances, the pairs' DC transfer and the ports' noise of each extracted conveyor, C1 with the drawn node A, and C2, solved as one network with VMID and VREF. The model bench runs it beside the whole filter at nominal ITUNE (`make model-table`, commit 685c924, extracted):

| Figure (model / transistors) | Typical | Slow | Fast |
|---|---|---|---|
| f0 (kHz) | 40.63 / 40.31 | 38.64 / 38.36 | 41.29 / 40.92 |
| Q | 4.63 / 4.74 | 4.59 / 4.69 | 4.66 / 4.79 |
| Noise, 32 to 48 kHz (nA rms) | 0.273 / 0.276 | 0.256 / 0.258 | 0.283 / 0.287 |
| HD3 at 5 nA peak (dBc) | -88.5 / -92.1 | -88.6 / -92.4 | -88.3 / -79.1 |

f0 is within 0.9% and Q and noise within 2.6% at every corner. HD3 is more than 10% off. At the output it is the sum of two nearly equal parts, CCII2's third-order current through the tank and CCII3's copied by Z3 (-82 and -85 dBc alone at typical), so it can lie anywhere from about -77 to -93 dBc with their relative phase. The model's static DC transfer carries no phase of its own, and what raises the transistors' HD3 by 13 dB at 70 C was not found. HD2, which sets the 1% THD point, is 0.8 to 2.3 dB below the transistors', so the transistors' dynamic range is likely nearer 39 dB than the model's 41 dB, still well above the 26 dB of the stretch row.

### Power-up

VDD and the logic pins ramp from 0 V in 10 us. OUT then carries a transient of up to 424 nA at typical (526 nA at slow) while the gyrator loop finds its operating point, and it is within 1 nA of its final value after 414 us (446 us at slow), inside the start-up row's 1 ms (startup bench). The receiver should ignore OUT for the first millisecond after power-up.

### Mid-rail source resistance

CCII2's X current returns through VMID, so the mid-rail's source resistance adds to Rx2 and is part of L. The centre bench at typical gives 41.72 kHz with VMID driven through 1 Ohm and 40.31 kHz through the nominal 10 kOhm, so f0 is 3.5% higher from a stiff mid-rail (`signoff sim signoff/bandpass.toml centre --corner typical --samples 0 --at rmid=1,10k`, extracted). The benches take the resistance as the parameter rmid.

### Tuning law

The centre frequency is not quite proportional to ITUNE: the tuning bench gives 0.52 and 1.88 times the nominal f0 at 0.5 and 2 times ITUNE at typical. The design review found the mid-rail resistance above to be the largest cause on the first cut. The range rows hold with margin.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| VMID | input | 0.9 V, source impedance up to 10 kOhm | mid-rail; returns CCII2's X current |
| IREF | current in | 100 nA sunk | biases the VREF resistor |
| ITUNE | current in | 100 nA nominal, 50 to 200 nA | sets every conveyor current, so f0 follows ITUNE |
| RANGE | logic in | static | 1 selects 40 kHz, 0 divides every conveyor current by 4 for 10 kHz |
| Q1, Q0 | logic in | static | CCII3 current, default code 10 |
| IN | current in | tank node, no DC current | driven by the preamplifier, 10 MOhm to VMID and 2 pF |
| OUT | current out | CCII3 Z port | into 100 kOhm and 1 pF to VMID |

The benches source IREF and ITUNE from the VDD supply, so the supply current includes them. They feed VMID through 10 kOhm and the logic pins through 1 kOhm with 1 us edges.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. Today `signoff run signoff/gyrator.toml` and `signoff run signoff/bandpass.toml` both end in `SIGNOFF PASS` (commit 8abbe1f), and `signoff/pending` is empty. `make layout` draws the cells that both configurations extract, and `make test` builds it first.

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
make datasheet-plots                    # the datasheet's curves into doc/ (about 15 min; needs make model-table and make mismatch first)
make q-margin                           # Q with 0.1 pF on every inner node at the worst crossing, into doc/q_margin.md
make crossings                          # every block's shortest bench at the six crossings, into doc/crossings.md
make mismatch                           # 100 mismatch samples of f0 and Q at typical, into doc/mismatch.md
```

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one block a file: ccii, ccii1, bias, gyrator, bandpass (hand-written SPICE) |
| layout/ | the klayout.db script that draws ccii, ccii1 and gyrator |
| model/ | the model of errors and noise (Python, numpy and scipy) |
| benches/ | ngspice decks, the shared fixture, and the loop command bench |
| signoff/ | the two configurations (bandpass, gyrator), the locked limits and the pending list |
| sim/ | configurations for the runs outside CI (crossings, Q margin, datasheet curves) |
| scripts/ | gathering and plotting scripts for the recorded runs, the CI driver |
| tests/ | unit tests of the measurement scripts, their cases, and the planted faults |
| doc/ | design review table, design notes, recorded sweeps |
