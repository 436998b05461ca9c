# Model of errors and noise

The model predicts f0, Q, output noise, distortion and the dynamic range of the filter from simulations of its blocks, and the model bench sets it beside the whole filter on transistors in the same run. It is Python with numpy and scipy (model/), and the command bench `model` (benches/model_bench.py) runs it at each corner on the same netlists as the filter benches: CCII1 (cell ccii1), CCII2 and CCII3 (cell ccii) and the gyrator from their extracted layouts, bias and C2 from their schematics. The run's cells file names each drawn cell as extracted by Magic.

## Equations as coded

Each conveyor is described at its filter bias, with currents counted into the ports, by

    Ix = (Vx - Vy) / Rx + Gx Vx
    Iz = alpha (Vx - Vy) / Rx + Yz Vz
    Iy = Yy Vy

where Rx and alpha are complex, Gx is the X port's own admittance beside the follower (output conductance of the X stage and Cx), Yz = 1/Rz + s Cz and Yy = s Cy. The port equations leave out the reverse terms (Z voltage on X, X and Z on Y, and the difference between alpha seen from X and from Y), and the bench prints the largest of them over 1/|Rx| as `ccii*_reverse_error`: 0.002 to 0.007 at every corner.

The three conveyors, C1, C2, the source (10 MOhm and 2 pF), the load (100 kOhm and 1 pF to VMID), R_MID, the bias block's VMID and VREF pins and the self-tuning blocks' pins on T, VMID and VREF are stamped into a nodal matrix of T, A, VMID, VREF and OUT, which is solved at each frequency (model/filter.py, `Filter.matrix`). The tank at T is therefore solved together with VMID. The load current and CCII2's X current return through R_MID, and VREF's filter passes part of the VMID signal to Y1 and Y3. The input source returns through VMID as it does in the fixture. The mute switches are taken as on, so Z3 is OUT. f0 and Q come from the solved output current, with the same definitions as the centre and response benches.

The architecture's closed forms are printed beside the solution, at the model's f0:

    L = C_A Rx1 (Rx2 + R_MID) / (alpha1 alpha2)
    f0 = 1 / (2 pi sqrt(L C_T))
    Req1 = w0^2 C_A^2 Rx1 (Rx2 + R_MID) Rz1
    phi = arg Rx1 + arg(Rx2 + R_MID) - arg alpha1 - arg alpha2
    1/Q = w0 L (1/Rx1 + 1/Rx3 + 1/R_S + 1/Rz2 + 1/Req1 + Re Gx1 + Re Gx3 + Re Y_blocks) - phi + rest

C_A is C1 with the Z1 and Y2 ports and the drawn wiring of A, and C_T is C2 with the source's 2 pF, the X1, Z2 and X3 ports, the drawn wiring of T and the cal source and comparator. The remainder `inverse_q_rest` is what the nodal solution adds to these terms, mostly the VMID and VREF coupling of the design review's finding on the load current. It is -0.011 to -0.013, against the -0.018 that the review estimated at nominal ITUNE.

Noise is the sum over every source of its density times the squared transfer to the output current, with one adjoint solve a frequency. The sources are each conveyor's short-circuit X and Z currents with their correlation, the bias block's VMID and VREF pins with theirs, and the thermal noise of R_MID and the 10 MOhm source. The load resistor is noiseless, as in the noise bench. The correlation of each pair is taken as real, from a third `.noise` run of the sum of the two currents.

Distortion is first order in the nonlinear currents. The linear network gives each conveyor's Y minus X and the VMID swing at the fundamental. The conveyor's X and Z currents beyond their linear part, from polynomials (degree 9 over +-120 mV) fitted to its DC sweep, are injected at 2 f0 to 5 f0, and the network is solved again at each harmonic.

The bias block adds its own harmonics through the MOS resistor between VMID and VREF, whose exponential turns the VMID swing into VREF harmonics. They are taken from transients of the bias block alone with VMID driven by a tone at the model's f0, VREF loaded as in the filter (C_load, the Y1 and Y3 ports and the wiring of VREF). With VMID held at the harmonic k f0, VREF's harmonic V_k is set by the excess currents against the block's own two-port:

    J_ref = (Y_rr + s C_load) V_k
    J_mid = Y_mr V_k - I_pin,k

where I_pin,k is the harmonic of the current into the VMID pin, and Y_rr and Y_mr come from the two-port at k f0. The runs' harmonics are turned to VMID's zero phase. In the filter J_ref and J_mid are taken at VMID's amplitude, turned by VMID's phase to the power k, and injected into VREF and VMID beside the conveyors' currents (a describing function). Between the runs' amplitudes the magnitude follows a power law and the phase a straight line in log amplitude. Below the smallest run, the first power law is continued. A polynomial of VREF against VMID would not serve: below about 1 mV, VREF's second and fourth harmonics grow in proportion to VMID's amplitude, not with its square and fourth power. We take this to come from the resistor working at zero drain-source voltage, where the device model swaps drain and source. It was not traced further. The runs' fundamental is set beside the two-port's as a check (`vref_gain_error`, 0.008 to 0.022, the transient's VREF being the larger), and the bench fails above 0.1.

HD2 and HD3 are taken at a 5 nA peak input at the model's own f0. The dynamic range is the output at the input amplitude where the THD reaches 1%, over the output noise from 32 to 48 kHz, both rms.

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
| VREF large-signal transfer | transient of seven bias blocks alone, VMID driven at 0.125 to 8 mV peak (0.25 mV is VMID's swing at a 5 nA input), at the model's f0, 1/400 of a period, 12 periods to settle and 4 analysed; the trim is left out, since nothing on the VREF path takes ITUNE |
| Self-tuning blocks | the cal source and the comparator alone, wired as in bandpass with the logic pins in normal operation (CAL, AZ and STROBE low), T, VMID and VREF held at their filter voltages apart from the bias block's, one AC run per driven pin |
| C1 | AC run of the MIM plates on node A of the extracted gyrator, alone |
| C2 | AC run of the twelve MIM plates of C2 in the bandpass schematic, alone |
| Wiring of A, T, VMID, VREF | the plain capacitors on each net of the extracted gyrator, less those that the leaf cells already carry on the ports meeting there (these are inside the measured port admittances); far ends taken as AC ground |
| R_MID, source, load | read from the bench fixture (rmid, RSOURCE, CSOURCE, RLOAD, CLOAD) |

C1 therefore includes the drawn node A: its wiring beyond the leaf ports is 106.5 fF, on 2.18 pF of plates at typical. The transistor figures come from the same run: one AC run (f0 and Q), one `.noise` run and one 5 nA tone at the transistors' own f0 (the tone bench's step and windows), all at nominal ITUNE. The tone starts with the logic pins at their levels: from the fixture's ramps the power-up takes about 1.7 ms at typical, and the output then still grows through the analysed periods. They are not tuned to 40 kHz, so the noise and HD3 differ from the noise and tone benches at the corners where nominal ITUNE is far from 40 kHz (32.6 kHz at slow, 70 C).

A run took 3.6 to 4.5 minutes a corner on the shared machine, most of it the tone (about 115 s), the conveyors' DC sweep (58 s, with gmin stepping at every point) and the VREF runs (about 23 s). The model's THD at 2 to 50 nA peak input is written to `model_thd.txt` in the run folder, one line an amplitude: amplitude_na thd_pct hd2_dbc hd3_dbc.

## Model and transistors

<!-- model table, generated by scripts/model_table.py from `make model-table`: do not edit -->

Each column is one run of the model bench (commit b48383b), on the extracted conveyors and gyrator with bias and C2 from their schematics, at nominal ITUNE in the high range with the default code. Each cell gives the model, the transistors and the model's difference.

| Figure | Typical | Slow | Fast | Slow, 70 C |
|---|---|---|---|---|
| f0 (kHz) | 40.59 / 40.22 (+0.9%) | 38.58 / 38.12 (+1.2%) | 41.28 / 41.05 (+0.6%) | 32.79 / 32.51 (+0.9%) |
| Q | 4.61 / 4.74 (-2.9%) | 4.54 / 4.67 (-2.7%) | 4.65 / 4.81 (-3.2%) | 4.27 / 4.37 (-2.3%) |
| Noise, 32 to 48 kHz (nA rms) | 0.294 / 0.298 (-1.4%) | 0.275 / 0.277 (-0.4%) | 0.305 / 0.312 (-2.0%) | 0.217 / 0.214 (+1.4%) |
| HD3 at 5 nA peak (dBc) | -88.4 / -89.3 (+0.9 dB) | -88.3 / -89.3 (+1.0 dB) | -88.9 / -91.8 (+3.0 dB) | -87.4 / -89.2 (+1.8 dB) |
| HD2 at 5 nA peak (dBc) | -61.5 / -66.3 (+4.8 dB) | -60.7 / -64.8 (+4.1 dB) | -61.9 / -66.7 (+4.9 dB) | -62.3 / -66.6 (+4.3 dB) |
| VREF's second harmonic at 5 nA peak (nV) | 251 / 285 (-11.7%) | 212 / 236 (-10.4%) | 285 / 333 (-14.5%) | 192 / 218 (-12.1%) |
| VREF's third harmonic at 5 nA peak (nV) | 5.6 / 7.7 (-26.8%) | 5.4 / 5.8 (-8.3%) | 32.9 / 35.4 (-6.9%) | 40.8 / 40.1 (+1.8%) |
| f0 error (%) | 0.90 | 1.19 | 0.56 | 0.85 |
| Self-tuning blocks on T (fF) | 4 | 4 | 4 | 4 |
| Model HD2 with VREF as a two-port (dBc) | -60.2 | -59.8 | -60.4 | -61.5 |
| Model HD3 with VREF as a two-port (dBc) | -88.3 | -88.5 | -88.1 | -90.5 |
| Excess phase phi (rad) | 0.106 | 0.101 | 0.110 | 0.091 |
| 1/Q left to VMID and VREF | -0.0140 | -0.0142 | -0.0131 | -0.0122 |
| Input at 1% THD (nA peak) | 52.3 | 49.8 | 53.0 | 60.5 |
| Dynamic range at 1% THD (dB) | 41.5 | 41.5 | 41.4 | 44.7 |

The largest f0 error is 1.19% (Slow).

<!-- end of model table -->

The model's f0 is 0.6 to 1.2% above the transistors' at every corner. The cal source and the comparator add 4 fF to T with CAL low (the comparator's sampling path is open then), and the model counts it in C_T. The closed form f0 = 1/(2 pi sqrt(L C_T)) lands 0.05 to 0.2% below the solved f0, because the damping terms and the VMID coupling also move the peak. We have not broken the remaining difference down. It is the size of 40 fF on node A or 0.8 pF on T, and of a 1.6% difference in Rx1 Rx2 between the lone leaf cells and the conveyors inside the flat gyrator.

Q is 2.3 to 3.2% low, and the noise is within 2%.

With XCG holding the MOS resistor's gate, the transistors' HD3 is -89.2 to -91.8 dBc at every corner, 70 C included. The bias block's transfer in the model gives VREF's second harmonic at a 5 nA input within 10 to 15% of the transistors' and its third within 12% except at typical (5.6 against 7.7 nV). Against VREF as a two-port it changes the model's distortion as follows (the two-port rows of the table):
- HD2 falls by 1.3 dB at typical, 0.9 dB at slow, 1.5 dB at fast and 0.8 dB at slow and 70 C, because VREF's second harmonic partly cancels the conveyors'.
- HD3 hardly moves at 27 C (less than 0.8 dB at typical, slow and fast), and rises by 3.1 dB at slow and 70 C, where VREF's third harmonic is 41 nV against 5 to 6 nV at 27 C (33 nV at fast, 70 C).

HD3 is then within 0.9 to 3.0 dB of the transistors'. HD2 is 4.1 to 4.9 dB above the transistors' (1.6 to 1.8 times in amplitude). The conveyors' parts (CCII3 the largest, then CCII2) have not been broken down again for this cut of the filter.

Because HD2 sets the THD at 1%, a model HD2 that is 4 to 5 dB high puts the 1% point that much too low, so the model's dynamic range of 41.4 to 41.5 dB (44.7 dB at slow and 70 C) is conservative. The THD at 50 nA peak was not simulated on transistors.
