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

The figures below come from one `signoff run signoff/bandpass.toml` on the schematic netlists (every block as transistors, with junction areas and estimated wire loads; the gyrator is not drawn yet). Corners: typical is tt, 1.8 V, 27 C; slow is ss, 1.62 V, 0 C, resistors and capacitors high; fast is ff, 1.98 V, 70 C, resistors and capacitors low. A bench that tunes to 40 kHz searches ITUNE inside its own run.

| Row | Bench | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| High range, f0 at 0.5 x ITUNE (kHz) | tuning | at most 36 | 21.4 | 19.3 | 22.6 |
| High range, f0 at 2 x ITUNE (kHz) | tuning | at least 44 | 74.9 | 68.4 | 78.9 |
| Low range, f0 at 0.5 x ITUNE (kHz) | tuning | at most 9 | 5.84 | 5.19 | 6.19 |
| Low range, f0 at 2 x ITUNE (kHz) | tuning | at least 11 | 21.4 | 19.3 | 22.6 |
| f0 at nominal ITUNE (kHz) | centre | 38 to 42, typical | 40.38 | | |
| Passband gain, 5 nA tone at 40 kHz (dB) | tone | -6 to 6 | 2.09 | 1.75 | 2.48 |
| Q at 40 kHz, default code | response | 3.5 to 7 | 4.83 | 4.63 | 5.07 |
| Step decay ratio | response | at most 0.1 | 0.0056 | 0.0045 | 0.0069 |
| Conveyor loop phase margin, worst (deg) | loop | at least 45 | 90.4 | 90.6 | 90.5 |
| Start-up settling (us) | startup | at most 1000 | 446 | 486 | 412 |
| Supply current, high range (uA) | supply | at most 4.5, typical | 3.62 | | |
| Output noise, 32 to 48 kHz (nA rms) | noise | at most 0.6, slow at 70 C | | 0.499 | |
| HD3, 5 nA tone at 40 kHz (dBc) | tone | at most -36 | -86.8 | -88.6 | -78.8 |
| f0 mismatch sigma/mean, 30 samples | centre | at most 0.03, typical | 0.0156 | | |
| Model f0 error (%) | model | at most 3 | not built | | |
| Dynamic range at 1% THD (dB), stretch | model | at least 26 | not built | | |
| f0 shift from 1.62 to 1.98 V (%), stretch | supply_shift | at most 2 | 6.67 | 7.83 | 5.73 |

Rows of our own, from the design review:

| Row | Bench | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| Y-to-X error, Y from 0.1 V to VDD - 0.1 V (mV) | follow | at most 50 | 26.2 | 20.2 | 31.4 |
| Low range, f0 at nominal ITUNE (kHz) | tuning | 8 to 12.5 | 11.24 | 10.05 | 11.88 |
| Low range, peak gain at nominal ITUNE (dB) | tuning | -6 to 6 | 0.73 | 0.05 | 1.35 |
| Low range, step decay ratio | response | at most 0.1 | 0.0017 | 0.0022 | 0.0018 |
| CCII1's Rz over its Rx at 40 kHz | rz | at least 100 | 148 | 147 | 148 |

The same runs also printed these figures, which no row judges:

| Figure | Bench | Typical | Slow | Fast |
|---|---|---|---|---|
| ITUNE for 40 kHz (nA) | response | 99.0 | 110.1 | 93.2 |
| Q of codes 00, 01, 10, 11 | response | 3.55, 4.32, 4.83, 6.42 | 3.45, 4.16, 4.63, 6.07 | 3.66, 4.49, 5.07, 6.88 |
| Q at 2 x the tuned ITUNE | response | 4.85 | 4.64 | 5.05 |
| Loop phase margin with 1 pF alone at X, worst (deg) | loop | 48.3 | 47.2 | 50.0 |

![Current gain of every Q code, tuned to 40 kHz](doc/response.png)

The plot comes from the response bench at typical on the schematic (`make plots`).

The centre frequency is not quite proportional to ITUNE: the tuning bench gives 0.53 and 1.85 times the nominal f0 at 0.5 and 2 times ITUNE at typical. At the slow corner the nominal f0 is 36.6 kHz (centre bench run at slow, not a row), so the filter needs 110 nA of ITUNE there. We have not yet broken either cause down. The range rows hold with margin.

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
make test   # the CI check: unit tests, then signoff run on every configuration in signoff/
```

Other targets:

```
make bench BENCH=response CORNER=slow   # one bench at one corner
make rx-sweep                           # Rx against the Y common mode at slow and fast, into doc/rx_sweep.md
make plots                              # the response plot, into doc/response.png
```

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one block a file: ccii, bias, gyrator, bandpass (hand-written SPICE) |
| benches/ | ngspice decks, the shared fixture, and the loop command bench |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement scripts, their cases, and the planted faults |
| doc/ | design review table, design notes, recorded sweeps |
