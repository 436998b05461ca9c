# atika-gyre: microwatt current-mode band-pass filter

atika-gyre is a second-order current-mode band-pass filter IP on SKY130 for the receive path of an ultrasonic proximity sensor. It selects the 40 kHz echo of a piezo transducer in its high range and 10 kHz vibration in its low range, and draws 3.6 uA from 1.8 V at typical (supply bench). The resonator is a parallel tank on the input node. Its inductor is a gyrator of two rail-to-rail CCII+ conveyors and a grounded MIM capacitor, and a third conveyor loads the tank through its X port to set Q and copies the tank current to the output. Every conveyor current follows ITUNE, so the centre frequency does too. All devices are nfet_01v8, pfet_01v8 and cap_mim_m3_1, in weak inversion.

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

The figures below come from `signoff sim signoff/bandpass.toml` runs of each bench at each corner with no mismatch, and a 30-sample run of the centre bench at typical. Every conveyor and the gyrator are simulated from their extracted layouts (capacitance only), and bias and C2 stay schematic, so signoff labels each row "on the schematic". Corners: typical is tt, 1.8 V, 27 C; slow is ss, 1.62 V, 0 C, resistors and capacitors high; fast is ff, 1.98 V, 70 C, resistors and capacitors low. A bench that tunes to 40 kHz searches ITUNE inside its own run.

| Row | Bench | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| High range, f0 at 0.5 x ITUNE (kHz) | tuning | at most 36 | 21.4 | 19.3 | 22.7 |
| High range, f0 at 2 x ITUNE (kHz) | tuning | at least 44 | 73.9 | 67.6 | 78.0 |
| Low range, f0 at 0.5 x ITUNE (kHz) | tuning | at most 9 | 5.90 | 5.23 | 6.27 |
| Low range, f0 at 2 x ITUNE (kHz) | tuning | at least 11 | 21.4 | 19.3 | 22.7 |
| f0 at nominal ITUNE (kHz) | centre | 38 to 42, typical | 40.08 | | |
| Passband gain, 5 nA tone at 40 kHz (dB) | tone | -6 to 6 | -2.21 | -2.46 | -2.04 |
| Q at 40 kHz, default code | response | 3.5 to 7 | 4.65 | 4.58 | 4.72 |
| Step decay ratio | response | at most 0.1 | 0.0045 | 0.0042 | 0.0048 |
| Conveyor loop phase margin, worst (deg) | loop | at least 45 | 91.4 | 91.6 | 91.4 |
| Start-up settling (us) | startup | at most 1000 | 394 | 428 | 356 |
| Supply current, high range (uA) | supply | at most 4.5, typical | 4.07 | | |
| Output noise, 32 to 48 kHz (nA rms) | noise | at most 0.6, slow at 70 C | | 0.268 | |
| HD3, 5 nA tone at 40 kHz (dBc) | tone | at most -36 | -91.2 | -92.1 | -78.4 |
| f0 mismatch sigma/mean, 30 samples | centre | at most 0.03, typical | 0.0168 | | |
| Model f0 error (%) | model | at most 3 | not built | | |
| Dynamic range at 1% THD (dB), stretch | model | at least 26 | not built | | |
| f0 shift from 1.62 to 1.98 V (%), stretch | supply_shift | at most 2 | 6.55 | 7.52 | 5.64 |

Rows of our own, from the design review:

| Row | Bench | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| Y-to-X error, Y from 0.1 V to VDD - 0.1 V (mV) | follow | at most 50 | 26.6 | 20.6 | 31.8 |
| Low range, f0 at nominal ITUNE (kHz) | tuning | 8 to 12.5 | 11.28 | 10.07 | 11.97 |
| Low range, peak gain at nominal ITUNE (dB) | tuning | -6 to 6 | -3.40 | -3.80 | -3.10 |
| Worst step decay ratio of the four Q codes | response | at most 0.1 | 0.0179 | 0.0161 | 0.0197 |
| Low range, step decay ratio | response | at most 0.1 | 0.0017 | 0.0029 | 0.0013 |
| CCII1's Rz over its Rx at 40 kHz | rz | at least 100 | 130 | 130 | 129 |

The drawn gyrator alone (`signoff run signoff/gyrator.toml`, bench gyrator) has its own two rows. Its bias currents are bench sources at half and twice their nominal values, with the filter's tank and CCII3 on T.

| Row | Bench | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| f0 at 0.5 x the bias currents (kHz) | gyrator | at most 36 | 21.4 | 19.2 | 22.7 |
| f0 at 2 x the bias currents (kHz) | gyrator | at least 44 | 73.8 | 67.3 | 78.2 |

The same runs also printed these figures, which no row judges:

| Figure | Bench | Typical | Slow | Fast |
|---|---|---|---|---|
| ITUNE for 40 kHz (nA) | response | 99.8 | 110.9 | 93.7 |
| Q of codes 00, 01, 10, 11 | response | 3.42, 4.15, 4.65, 6.20 | 3.40, 4.11, 4.58, 6.03 | 3.44, 4.19, 4.72, 6.39 |
| Q at 2 x the tuned ITUNE | response | 4.55 | 4.46 | 4.63 |
| Loop phase margin with 1 pF alone at X, worst (deg) | loop | 47.5 | 46.8 | 48.8 |

![Current gain of every Q code, tuned to 40 kHz](doc/response.png)

The plot comes from the response bench at typical on the extracted conveyors and gyrator (`make plots`).

![Floorplan of the gyrator](doc/layout.png)

The floorplan shows the drawn gyrator: CCII1 (left, mirrored), CCII2 (right) and the two plates of C1 below (`make layout-png`).

The centre frequency is not quite proportional to ITUNE: the tuning bench gives 0.53 and 1.84 times the nominal f0 at 0.5 and 2 times ITUNE at typical. At the slow corner the nominal f0 is 36.4 kHz (centre bench run at slow, not a row), so the filter needs 111 nA of ITUNE there. The range rows hold with margin.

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

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. Today's run ends in `SIGNOFF OPEN`, because the rows and parts in `signoff/pending` are not done yet.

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
make q-margin                           # Q with 0.1 pF on every inner node at the worst crossing, into doc/q_margin.md
```

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one block a file: ccii, ccii1, bias, gyrator, bandpass (hand-written SPICE) |
| layout/ | the klayout.db script that draws ccii, ccii1 and gyrator |
| benches/ | ngspice decks, the shared fixture, and the loop command bench |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement scripts, their cases, and the planted faults |
| doc/ | design review table, design notes, recorded sweeps |
