# pemlin datasheet

pemlin is one fully differential, capacitively coupled biopotential amplifier channel on IHP SG13G2 for the analog front end of a wearable ECG and EEG patch. Each electrode drives a 10 pF input capacitor into a folded-cascode OTA, 100 fF feedback capacitors set the gain of 100, and across each feedback capacitor sits a balanced pseudo-resistor: two PMOS devices joined source to source at a node S, whose shared gate a floating bias holds a coded voltage below S. A 3-bit code sets the high-pass corner, and a settle pin shorts the pseudo-resistors after power-up or an electrode-offset step. The channel draws 7.2 µW at 1.8 V.

The results, the model and the curves below were made with the first floating bias of pemlin_pr, whose high-pass corner the code could not set over the corners. The README's results table holds the extracted figures of the second floating bias, which pemlin_pr now carries; the runs behind this datasheet are not redone yet (signoff/pending).

Every figure below names the run that made it and says whether it comes from the extracted layout, the schematic or the model. "Extracted" means Magic's extraction of the drawn channel (build/layout/pemlin.gds), simulated in ngspice with the kit's corner models.

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | in | electrode inputs, AC coupled through 10 pF |
| outp, outn | out | differential output, common mode at vcm, for 10 pF each |
| vcm | in | 0.6 V common-mode reference, drives gates only |
| ibias | in | 100 nA drawn from the pin |
| c2, c1, c0 | in | pseudo-resistor code, default 4 (100), CMOS levels |
| settle | in | high closes the settle switches across both pseudo-resistors |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| vcm | 0.6 V |
| ibias | 100 nA into the pin |
| load | 10 pF on each output |
| electrodes | up to 100 mV DC offset, 51 kΩ parallel 47 nF each |
| settle | high for at least 20 ms after power-up and after an electrode-offset step |

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, worst-case passives) and fast (ff, 1.98 V, 70 C, best-case passives).

## Results

Figures from `signoff run signoff/pemlin.toml` as CI runs it, and from the model bench (`make model`, runs/model_tt.txt, runs/model_slow.txt, runs/model_fast.txt). The model is fitted at each corner to block runs on the extracted leaves, so "model" figures rest on the extraction too.

| row | limit | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|
| gain at 10 Hz | 39.5 to 40.5 dB | 39.99 | 39.99 | 39.93 | extracted | ac |
| THD at 5 Hz, 1 Vpp | at most -40 dB | -77.0 | -81.5 | -56.4 | extracted | thd |
| high-pass corner, code 4 | at most 0.5 Hz | 0.0066 | 0.0019 | 0.27 | extracted | ac |
| low-pass corner | at least 250 Hz | 3449 | 3723 | 3095 | extracted | ac |
| input noise, 0.5 to 250 Hz | at most 6 µVrms | 3.47 | 3.27 | 4.10 | extracted | noise |
| CMRR at 50 Hz, worst of 30 samples | at least 55 dB | 72.1 | | | extracted | cmrr |
| power at 1.8 V | at most 11 µW | 7.21 | | | extracted | power |
| function: SINAD of the 10 Hz record | at least 40 dB | 58.9 | 62.5 | 42.3 | extracted | record |
| function from power-up | at least 40 dB | 57.9 | | | extracted | powerup |
| start-up | at most 50 ms | 0.021 | 0.023 | 0.0 | extracted | powerup |
| phase margin, differential loop | at least 45 deg | 90.1 | 90.1 | 90.1 | extracted leaves | loop |
| phase margin, common-mode loop | at least 45 deg | 58.5 | 66.6 | 47.3 | extracted leaves | loop |
| model THD against transistors | within 3 dB | 1.54 | 1.80 | 0.24 | model and extracted | model |
| THD against the conventional channel (stretch) | at least 15 dB | 19.0 | | | extracted and schematic | thd_ref |
| dynamic range (stretch) | at least 60 dB | 64.2 | 64.6 | 62.1 | model | model |
| pseudo-resistor symmetry at ±0.25 V (project) | at most 10% | 9.72 | 0.51 | 36.7 | extracted | pr_dc |
| pseudo-resistor offset, no DC path (project) | ±25 mV | 0.26 | -0.73 | -0.27 | extracted | pr_rest |
| DC current into a against the fundamental (project) | at most 10% | 6.37 | 4.65 | 10.6 | extracted | pr_dynamic |
| CMFB transconductance over ±0.3 V (project) | within 10% | 1.37 | 0.99 | 4.22 | extracted | cmfb_range |
| OTA gain over ±0.25 V per output (project) | at least 80 dB | 87.4 | 90.0 | 81.9 | extracted | ota_dc |
| conventional over pemlin high-pass corner (project) | 0.8 to 1.2 | 0.95 | | | extracted and schematic | fhp_match |
| V(X) - V(S) at the held operating point (project) | 0.2 to 0.8 V | 0.47 | 0.57 | 0.34 | extracted | ac |
| V(W) - V(S) at the held operating point (project) | ±50 mV | 0.14 | 0.76 | -0.40 | extracted | ac |
| output step at the settle release (project) | ±20 mV | 14.5 | 8.4 | 19.8 | extracted | release |
| release step, worst of 10 samples (project) | ±20 mV | 19.4 | | | extracted | release |
| common-mode recovery after a 5 µA kick (project) | at most 2 ms | 0.041 | 0.035 | 0.048 | extracted | cm_recovery |
| common-mode ripple left after the kick (project) | at most 1 mV | 0.00003 | 0.000007 | 0.00002 | extracted | cm_recovery |
| model high-pass corner, code 4 (project) | at most 0.5 Hz | 0.0064 | 0.0018 | 0.27 | model | model |
| C_S with S on vcm (project) | at most 2 fF | 0.31 | 0.36 | 0.31 | extracted | model |
| model against pr_dynamic, DC current into a (project) | at most 2% | 0.03 | | 0.05 | model and extracted | model |
| model against pr_dynamic, third harmonic (project) | at most 3 dB | 0.14 | | 0.05 | model and extracted | model |

Rows marked (project) are the project's own checks of its blocks and of the model; their limits are not the specification's. The loop bench runs on the extracted leaves with the channel's wiring, because its probe needs a cut wire. The conventional channel is a schematic with estimated wire loads around extracted leaves.

Unmet and open, as listed in signoff/pending:

- pr_symmetry and pr_rectification at fast (project rows of pemlin_pr): junction leakage of the pair's diffusions at 70 C makes the pair one-sided (36.7% and 10.6% against 10%).
- settle_release: S jumps to 1.2 to 1.7 V when settle falls, which steps the output by 8 to 20 mV and leaves the pair off until S has come down, for about 1.7 s at tt.

The slow corner's high-pass corner, and its flat response to the code, come from the kit's fixed 1e-15 S across every MOS, not from the pair. The device model, not the design, sets them.

## The model

pemlin/model.py integrates both halves of the channel in time. Each pseudo-resistor is a three-node element: the DC currents of each half from sweeps of pemlin_pr with S as a port, C_S against the level of S and the couplings of a to S and b from 5 Hz admittances, and the settle switch's 1e-15 S shunt as its own term. The OTA is its static transfer from a DC sweep with the CMFB and bias in place, between its output limits, with two poles from an .ac for the small-signal response. The capacitors at xp and xn come from the extracted channel's netlist, with each device valued at the corner. The noise is the OTA's input-referred density from .noise plus 4kTG of each pseudo-resistor. S starts where a block run of the settle pulse leaves it. The model bench (pemlin/model_bench.py) makes all these block runs itself at each corner, and compares the model with its own runs of the thd deck on the extracted channel and of pr_dynamic's 5 Hz transient on pemlin_pr.

| figure | tt | slow | fast |
|---|---|---|---|
| gain at 10 Hz (dB) | 39.98 | 39.99 | 39.93 |
| high-pass corner, code 4 (Hz) | 0.0064 | 0.0018 | 0.27 |
| low-pass corner (Hz) | 3474 | 3748 | 3112 |
| input noise, 0.5 to 250 Hz (µVrms) | 3.45 | 3.30 | 4.17 |
| C_S with S on vcm (fF) | 0.31 | 0.36 | 0.31 |
| S after the settle release (V) | 1.45 | 1.24 | 1.67 |
| THD at 5 Hz, 1 Vpp, model (dB) | -78.6 | -83.3 | -56.7 |
| THD at 5 Hz, 1 Vpp, transistors, extracted (dB) | -77.0 | -81.5 | -56.4 |
| input for 1% THD at 5 Hz (mVpp) | 15.9 | 15.9 | 15.0 |
| pr_dynamic: DC current into a, model and transistors (fA) | -0.242, -0.241 | -0.062, -0.060 | -1.620, -1.613 |
| pr_dynamic: third harmonic, model and transistors (fA) | 1.36, 1.34 | 0.59, 0.47 | 2.96, 2.98 |

The model's high-pass corner is within 7% of the extraction's at every corner, and its noise within 2%. Its 1%-THD input gives about 1.5 to 1.6 Vpp at the output, where the OTA's output saturates towards its limit of 1.70 to 1.78 Vpp differential, so the dynamic range is set by the output swing, not by the pseudo-resistor. doc/failures/model_thd_typical.md tells how the model came to follow S after the settle release, which sets the transistors' THD at tt.

## Curves

Each plot is drawn by tools/datasheet.py (`make datasheet`) from the runs named under it. The transistor runs are written by tools/datasheet_runs.py (`make datasheet_runs`, `make thd_points`), the model's records by pemlin/records.py (`make records`).

### Gain and phase

![gain and phase](plots/gain_phase.png)

The ac bench at tt, slow and fast, extracted. The phase is +90 degrees below the high-pass corner and -90 degrees above the low-pass corner.

### High-pass corner against the code

![high-pass corner against code](plots/fhp_code.png)

benches/fhp_code.sp at every code and corner, extracted. At fast the corner runs from 0.076 Hz (code 0) to 0.62 Hz (code 7); at tt from 0.0029 to 0.013 Hz. At slow every code gives about 2 mHz, the floor set by the device model's 1e-15 S shunt.

### THD against output amplitude

![THD against amplitude](plots/thd_amplitude.png)

Lines: the model at 5 Hz, pemlin and the conventional channel, from runs/thd_amplitude_model.csv (`make records`). Points: thd_ref at 5 Hz, pemlin extracted and the conventional channel as a schematic, from runs/thd_amplitude_transistor.csv (`make thd_points`). The output saturates softly towards the OTA's limit of 1.7 to 1.8 Vpp differential, so the points aimed at 2 Vpp end near 1.85 Vpp of fundamental at about -24 dB. The transistor points of pemlin at tt and slow below 1 Vpp are not monotonic in amplitude: the output still drifts after the settle release during the window, and that drift leaks into the harmonic bins, so those points do not measure the pseudo-resistor alone. At fast the conventional channel compresses already at 1 Vpp (0.76 Vpp out) and reaches -23 dB there, against pemlin's -56 dB.

### Input noise density

![input noise density](plots/noise.png)

benches/noise_density.sp at every corner, extracted, 0.1 Hz to 1 kHz, with the 0.5 to 250 Hz band shaded. The OTA's flicker noise dominates.

### Common-mode step response

![common-mode step response](plots/cm_step.png)

cm_recovery at every corner, extracted: output common mode around the rising and the falling edge of a 5 µA, 1 ms current kick into both outputs. The loop pulls the outputs back within 10 mV in 35 to 48 µs.

### Layout

![layout of pemlin_channel](plots/layout.png)

The top cell of build/layout/pemlin.gds, drawn by tools/render_layout.py (`make layout_plot`).

## Records of the model

`make records` runs pemlin/records.py at every corner and writes runs/records_tt.txt, runs/records_slow.txt, runs/records_fast.txt and runs/thd_amplitude_model.csv. Both channels use the same extracted OTA and capacitors, so the records compare the pseudo-resistors alone.

THD at about 1 Vpp differential output, model:

| channel | tt, 1 / 5 / 40 Hz | slow, 1 / 5 / 40 Hz | fast, 1 / 5 / 40 Hz |
|---|---|---|---|
| pemlin | -64.9 / -79.1 / -79.4 dB | -84.3 / -83.8 / -83.8 dB | -42.5 / -56.6 / -62.7 dB |
| conventional | -45.4 / -59.3 / -75.3 dB | -80.4 / -83.6 / -83.8 dB | -23.4 / -17.3 / -30.4 dB (compressed) |

At 1 Hz and tt pemlin is 19 dB cleaner than the conventional channel. At slow both pseudo-resistors are so weak that the OTA sets THD for both. At fast and 1 Hz, four times pemlin's high-pass corner, its THD is -42.5 dB, close to 1% (the specification's THD row is at 5 Hz). At fast the conventional channel is compressed: for 1 Vpp its output reaches 0.96 Vpp at 5 Hz and only 0.46 Vpp at 1 Hz, which is the figure given. The SINAD in the records adds the model's input noise (0.5 to 250 Hz) at the output to the distortion.

Recovery from a 100 mV electrode-offset step, until the output is back within 50 mV, model:

| channel | settle | tt | slow | fast |
|---|---|---|---|---|
| pemlin | none | not within 29 s (0.89 V left) | not within 29 s (0.85 V left) | not within 29 s (0.85 V left) |
| pemlin | 20 ms pulse | 1.0 ms | 1.0 ms | 1.0 ms |
| conventional | none | not within 29 s (85 mV left) | not within 29 s (0.68 V left) | 227 ms |
| conventional | 20 ms pulse | 1.0 ms | 1.0 ms | 1.0 ms |

Without settle, pemlin's balanced pair carries at most its saturation current in either direction, so the step stays on the inputs for minutes. The settle pin is the intended recovery path.

Baseline under one-sided QRS-like pulses (10 mV triangular input pulses, 80 ms wide, 1.2 Hz, about 1 V peak at the output), output just before each pulse over 30 s, model:

| channel | tt, first / last | slow, first / last | fast, first / last |
|---|---|---|---|
| pemlin | -0.5 / -31.6 mV | -0.5 / -28.0 mV | -0.2 / -7.2 mV |
| conventional | -129.7 / -268.2 mV | -4.3 / -88.2 mV | -1.0 / -0.3 mV |

At tt the conventional channel's baseline moves 268 mV in 30 s, pemlin's 32 mV: the one-sided pulses rectify in the single device, and far less in the balanced pair. At fast both pseudo-resistors are conductive enough that the baseline settles between pulses.
