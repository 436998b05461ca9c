# Model of errors and noise

The model predicts f0, Q, output noise, distortion and the dynamic range of the filter from simulations of its blocks, and the model bench sets it beside the whole filter on transistors in the same run. It is Python with numpy and scipy (model/), and the command bench `model` (benches/model.py) runs it at each corner on the same netlists as the filter benches: CCII1 (cell ccii1), CCII2 and CCII3 (cell ccii) and the gyrator from their extracted layouts, bias and C2 from their schematics. The run's cells file names each drawn cell as extracted by Magic.

## Equations as coded

Each conveyor is described at its filter bias, with currents counted into the ports, by

    Ix = (Vx - Vy) / Rx + Gx Vx
    Iz = alpha (Vx - Vy) / Rx + Yz Vz
    Iy = Yy Vy

where Rx and alpha are complex, Gx is the X port's own admittance beside the follower (output conductance of the X stage and Cx), Yz = 1/Rz + s Cz and Yy = s Cy. The port equations leave out the reverse terms (Z voltage on X, X and Z on Y, and the difference between alpha seen from X and from Y), and the bench prints the largest of them over 1/|Rx| as `ccii*_reverse_error`: 0.002 to 0.007 at every corner.

The three conveyors, C1, C2, the source (10 MOhm and 2 pF), the load (100 kOhm and 1 pF to VMID), R_MID and the bias block's VMID and VREF pins are stamped into a nodal matrix of T, A, VMID, VREF and OUT, which is solved at each frequency (model/filter.py, `Filter.matrix`). The tank at T is therefore solved together with VMID. The load current and CCII2's X current return through R_MID, and VREF's filter passes part of the VMID signal to Y1 and Y3. The input source returns through VMID as it does in the fixture. f0 and Q come from the solved output current, with the same definitions as the centre and response benches.

The architecture's closed forms are printed beside the solution, at the model's f0:

    L = C_A Rx1 (Rx2 + R_MID) / (alpha1 alpha2)
    f0 = 1 / (2 pi sqrt(L C_T))
    Req1 = w0^2 C_A^2 Rx1 (Rx2 + R_MID) Rz1
    phi = arg Rx1 + arg(Rx2 + R_MID) - arg alpha1 - arg alpha2
    1/Q = w0 L (1/Rx1 + 1/Rx3 + 1/R_S + 1/Rz2 + 1/Req1 + Re Gx1 + Re Gx3) - phi + rest

C_A is C1 with the Z1 and Y2 ports and the drawn wiring of A, and C_T is C2 with the source's 2 pF, the X1, Z2 and X3 ports and the drawn wiring of T. The remainder `inverse_q_rest` is what the nodal solution adds to these terms, mostly the VMID and VREF coupling of the design review's finding on the load current. It is -0.007 to -0.009, against the -0.018 that the review estimated at nominal ITUNE.

Noise is the sum over every source of its density times the squared transfer to the output current, with one adjoint solve a frequency. The sources are each conveyor's short-circuit X and Z currents with their correlation, the bias block's VMID and VREF pins with theirs, and the thermal noise of R_MID and the 10 MOhm source. The load resistor is noiseless, as in the noise bench. The correlation of each pair is taken as real, from a third `.noise` run of the sum of the two currents.

Distortion is first order in the nonlinear currents. The linear network gives each conveyor's Y minus X at the fundamental. The conveyor's X and Z currents beyond their linear part, from polynomials (degree 9 over +-120 mV) fitted to its DC sweep, are injected at 2 f0 to 5 f0, and the network is solved again at each harmonic. HD3 is taken at a 5 nA peak input at the model's own f0. The dynamic range is the output at the input amplitude where the THD reaches 1%, over the output noise from 32 to 48 kHz, both rms.

## What is measured

Every figure comes from the bench's own run at the corner, at nominal ITUNE (100 nA), high range, default code 10. Nothing is fitted to the transistors' f0.

| Quantity | How |
|---|---|
| DC port voltages | operating point of the whole filter (T, A, VMID, VREF, OUT) |
| IB1, IB2, IB3 | the bias block itself in the conveyor deck, with VMID and VREF held at their filter voltages |
| Rx, alpha, Gx, Yz, Yy | each conveyor alone, all three ports held by sources at their filter voltages, one AC run per driven port from 1 kHz to 1 MHz: Rx = -1/Y_xy, alpha = Y_zy/Y_xy, Gx = Y_xx + Y_xy |
| Large-signal transfer | DC sweep of X and Z current against Y minus X, +-150 mV in 5 mV steps; X is swept for CCII1 and CCII3 (on T) and Y for CCII2 (on A), as each swings in the filter |
| Noise densities | `.noise` of the short-circuit X and Z currents of each conveyor, and of their sum, 32 to 48 kHz |
| Bias pins | VMID and VREF two-port admittance and short-circuit noise of the bias block |
| C1 | AC run of the MIM plates on node A of the extracted gyrator, alone |
| C2 | AC run of the twelve MIM plates of C2 in the bandpass schematic, alone |
| Wiring of A, T, VMID, VREF | the plain capacitors on each net of the extracted gyrator, less those that the leaf cells already carry on the ports meeting there (these are inside the measured port admittances); far ends taken as AC ground |
| R_MID, source, load | read from the bench fixture (rmid, RSOURCE, CSOURCE, RLOAD, CLOAD) |

C1 therefore includes the drawn node A: its wiring beyond the leaf ports is 106.5 fF, on 2.18 pF of plates at typical. The transistor figures come from the same run: one AC run (f0 and Q), one `.noise` run and one 5 nA tone at the transistors' own f0 (the tone bench's step and windows), all at nominal ITUNE. They are not tuned to 40 kHz, so the noise and HD3 differ from the noise and tone benches at the corners where nominal ITUNE is far from 40 kHz (32.6 kHz at slow, 70 C).

A run took 47 to 65 s a corner here, most of it the tone (about 30 s) and the DC sweep (about 10 s). The model's THD at 2 to 50 nA peak input is written to `model_thd.txt` in the run folder, one line an amplitude: amplitude_na thd_pct hd2_dbc hd3_dbc.

## Model and transistors

<!-- model table, generated by scripts/model_table.py from `make model-table`: do not edit -->

Each column is one run of the model bench (commit 685c924), on the extracted conveyors and gyrator with bias and C2 from their schematics, at nominal ITUNE in the high range with the default code. Each cell gives the model, the transistors and the model's difference.

| Figure | Typical | Slow | Fast | Slow, 70 C |
|---|---|---|---|---|
| f0 (kHz) | 40.63 / 40.31 (+0.8%) | 38.64 / 38.36 (+0.7%) | 41.29 / 40.92 (+0.9%) | 32.79 / 32.56 (+0.7%) |
| Q | 4.63 / 4.74 (-2.4%) | 4.59 / 4.69 (-2.1%) | 4.66 / 4.79 (-2.6%) | 4.33 / 4.41 (-1.8%) |
| Noise, 32 to 48 kHz (nA rms) | 0.273 / 0.276 (-1.1%) | 0.256 / 0.258 (-0.7%) | 0.283 / 0.287 (-1.3%) | 0.203 / 0.200 (+1.2%) |
| HD3 at 5 nA peak (dBc) | -88.5 / -92.1 (+3.6 dB) | -88.6 / -92.4 (+3.8 dB) | -88.3 / -79.1 (-9.2 dB) | -90.5 / -78.3 (-12.2 dB) |
| HD2 at 5 nA peak (dBc) | -60.1 / -58.3 (-1.8 dB) | -59.6 / -58.8 (-0.8 dB) | -60.2 / -58.0 (-2.3 dB) | -61.2 / -59.9 (-1.3 dB) |
| f0 error (%) | 0.81 | 0.74 | 0.89 | 0.71 |
| Excess phase phi (rad) | 0.101 | 0.097 | 0.104 | 0.086 |
| 1/Q left to VMID and VREF | -0.0082 | -0.0087 | -0.0073 | -0.0077 |
| Input at 1% THD (nA peak) | 50.0 | 47.5 | 50.7 | 57.8 |
| Dynamic range at 1% THD (dB) | 41.1 | 41.1 | 41.0 | 44.3 |

The largest f0 error is 0.89% (Fast).

<!-- end of model table -->

The model's f0 is 0.7 to 0.9% above the transistors' at every corner. The closed form f0 = 1/(2 pi sqrt(L C_T)) lands 0.4% below the solved f0, because the damping terms and the VMID coupling also move the peak. We have not broken the remaining 0.8% down. It is the size of 40 fF on node A or 0.8 pF on T, and of a 1.6% difference in Rx1 Rx2 between the lone leaf cells and the conveyors inside the flat gyrator.

Q is 1.8 to 2.6% low, and the noise is within 1.3%. HD2 and HD3 are more than 10% off:
- HD3 at the output is the vector sum of two nearly equal parts, CCII2's third-order current, which returns through the tank, and CCII3's, which Z3 copies straight to OUT. Alone they give -82 and -85 dBc at typical, so their sum can lie anywhere from about -77 dBc (in phase) to -93 dBc. The transistors give -91.6 and -92.3 dBc at typical and slow and -79.1 and -78.3 dBc at 70 C (fast, and slow at 70 C). The model gives -88 to -90 dBc at every corner. Its static DC transfer carries no phase of its own, so the relative phase of the two parts rests on the linear network alone, and an error of a few degrees in it moves the sum by several dB. The model's two parts hardly move with temperature, and what moves the transistors' HD3 by 13 dB between 27 and 70 C was not found.
- HD2 is 0.8 to 2.3 dB below the transistors' (10 to 30% in amplitude). CCII3 gives the largest part (-62 dBc alone at typical), CCII2 -65 dBc. Sweeping X rather than Y for CCII1 and CCII3, as they are driven in the filter, moved the model's HD2 at typical from -61.6 to -60.1 dBc; the rest was not broken down.

The parts of each conveyor were taken from the saved run folders by rerunning the model with the other two conveyors' transfers made linear, outside the bench.

Because HD2 sets the THD at 1%, a model HD2 that is 2.3 dB low puts the 1% point 2.3 dB too high, so the transistors' dynamic range is likely about 39 dB rather than 41 dB, still above the 26 dB of the stretch row. The THD at 50 nA peak was not simulated on transistors.
