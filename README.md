# pemlin

pemlin is one fully differential, capacitively coupled biopotential amplifier channel on IHP SG13G2, for the analog front end of a wearable ECG and EEG patch. It has 40 dB of gain, a high-pass corner well below 1 Hz, less than 1% distortion at 1 Vpp differential output, and draws about 7 µW from 1.8 V.

Each electrode drives a 10 pF input capacitor into a folded-cascode OTA with a weak-inversion PMOS input pair. 100 fF feedback capacitors set the gain of 100. Across each feedback capacitor sits a balanced pseudo-resistor: two PMOS devices joined source to source at a node S, whose shared gate G a floating bias holds at a coded voltage from S. The gate-source voltage therefore follows the signal, and both current directions see the same structure, which keeps the element close to linear at the peaks of large ECG waves. The bias sets that voltage where a replica of the pair's own device, its source on a buffered copy of S, carries a coded reference current, so the pair's current follows the code rather than the threshold: a 3-bit code on pins sets the high-pass corner at every corner, and a settle pin shorts the element after power-up or an electrode-offset step. Every device is sg13_hv, and the whole channel is drawn by one klayout.db script and signed off on its extraction.

```
              Cin 10 pF      xp                                   Cf 100 fF
 inp ───────────||───────────┬────────────────||─────────────────────┐
                             ├──────[ pemlin_pr  a ─S─ b ]───────────┤
                             │        ┌──────────────┐               │
                             └────────┤+            -├───────────────┴── outn ─┤├ 10 pF
                                      │  pemlin_ota  │
                             ┌────────┤-            +├───────────────┬── outp ─┤├ 10 pF
                             │        │     cmc      │               │
 inn ───────────||───────────┤        └──────▲───────┘               │
                          xn ├──────[ pemlin_pr ]────────────────────┤
                             └────────────────||─────────────────────┘
                                   pemlin_cmfb ◄── outp, outn, vcm
 pemlin_bias: ibias ──► vbpc vbnc vbn        c2 c1 c0, settle ──► both pemlin_pr
```

In the passband v(outp) - v(outn) = +100 (v(inp) - v(inn)).

## Results

Figures from `signoff run signoff/pemlin.toml` as CI runs it, on the netlist that Magic extracts from the drawn channel (build/layout/pemlin.gds), with the kit's corner models. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, worst-case passives) and fast (ff, 1.98 V, 70 C, best-case passives). The block benches (pr_dc, pr_rest, pr_dynamic, ota_dc, cmfb_range) run on the extracted leaves, and loop on the extracted leaves with the channel's wiring, because its probe needs a cut wire. The conventional channel in thd_ref and fhp_match stays a schematic with estimated wire loads.

| row | limit | tt | slow | fast | bench | netlist | status |
|---|---|---|---|---|---|---|---|
| gain at 10 Hz | 39.5 to 40.5 dB | 39.95 | 39.95 | 39.95 | ac | extracted | met |
| THD at 5 Hz, 1 Vpp | at most -40 dB | -60.3 | -60.1 | -59.1 | thd | extracted | met |
| high-pass corner, code 4 | at most 0.5 Hz | 0.187 | 0.208 | 0.203 | ac | extracted | met |
| low-pass corner | at least 250 Hz | 3480 | 3754 | 3083 | ac | extracted | met |
| input noise, 0.5 to 250 Hz | at most 6 uVrms | 3.67 | 3.52 | 3.99 | noise | extracted | met |
| CMRR at 50 Hz, worst of 30 samples | at least 55 dB | 71.7 | | | cmrr | extracted | met |
| power at 1.8 V | at most 11 uW | 7.24 | | | power | extracted | met |
| function: SINAD of the 10 Hz record | at least 40 dB | 57.4 | 57.2 | 55.4 | record | extracted | met |
| phase margin, differential loop | at least 45 deg | 90.1 | 90.1 | 90.2 | loop | extracted leaves | met |
| phase margin, common-mode loop | at least 45 deg | 58.5 | 66.6 | 47.3 | loop | extracted leaves | met |
| high-pass corner floor, code 4 (project) | at least 0.05 Hz | 0.187 | 0.208 | 0.203 | ac | extracted | met |
| code 7 over code 0 conductance (project) | at least 6 | 13.3 | 13.7 | 6.17 | pr_dc | extracted | met |
| bias settling after a 0.1 V step on S (project) | at most 20 ms | 3.67 | 5.51 | 5.74 | pr_step | extracted | met |
| bias ringing left after the step (project) | at most 0.02 mV | 1.1e-5 | 6.2e-5 | 1.4e-5 | pr_step | extracted | met |
| pseudo-resistor symmetry at ±0.25 V (project) | at most 10% | 1.04 | 2.15 | 44.0 | pr_dc | extracted | unmet at fast |
| pseudo-resistor offset, no DC path (project) | ±25 mV | -0.03 | -0.03 | 0.16 | pr_rest | extracted | met |
| DC current into a against the fundamental (project) | at most 10% | 0.43 | 0.32 | 13.9 | pr_dynamic | extracted | unmet at fast |
| CMFB transconductance over ±0.3 V (project) | within 10% | 1.37 | 0.99 | 4.22 | cmfb_range | extracted | met |
| OTA gain over ±0.25 V per output (project) | at least 80 dB | 87.4 | 90.0 | 81.9 | ota_dc | extracted | met |
| conventional over pemlin high-pass corner (project) | 0.8 to 1.2 | 0.98 | | | fhp_match | extracted and schematic | met |
| V(X) - V(S) at the held operating point (project) | 0.2 to 0.8 V | 0.49 | 0.59 | 0.36 | ac | extracted | met |
| V(W) - V(S) at the held operating point (project) | ±50 mV | 1.09 | 2.01 | 0.18 | ac | extracted | met |
| output step at the settle release (project) | ±5 mV | 0.05 | 0.02 | 0.13 | release | extracted | met |
| release step, 10 samples (project) | ±5 mV | -0.002 to 0.100 | | | release | extracted | met |

Printed beside the rows (pr_dc, extracted pemlin_pr): V(G) - V(S) at codes 0, 4 and 7 is -37, -132 and -153 mV at tt, -179, -263 and -282 mV at slow and +231, +59 and +32 mV at fast; C_S is 0.37, 0.37 and 0.44 fF at code 0 and 0.37, 0.37 and 0.38 fF at code 4. release prints V(S) - V(a) 10 ms after the release: 0.15 to 0.54 mV over the corners and samples. From the same run: powerup, from a supply ramp at 0 V, gives function_tt (at least 40 dB) at 57.5 dB at tt, and startup (at most 50 ms) at 0, 0.040 and 0 ms at tt, slow and fast, since the outputs follow vcm up the ramp; cm_recovery (at most 2 ms) is 0.027, 0.032 and 0.028 ms. The model bench, fitted at each corner to the extracted leaves, reads the 5 Hz THD within 0.16, 0.19 and 0.38 dB of the extracted channel's (model_thd, at most 3 dB), the high-pass corner at 0.184, 0.207 and 0.200 Hz (model_fhp, at most 0.5 Hz), C_S at 0.373, 0.371 and 0.382 fF (model_cs, at most 2 fF), pemlin_pr's DC current within 0.004% at tt and 0.015% at fast (model_rectified, at most 2%) and its third harmonic within 0.08 and 0.11 dB (model_third, at most 3 dB), and a dynamic range of 63.6, 64.0 and 62.3 dB (dynamic_range, stretch, at least 60 dB). In thd_ref the conventional channel, a schematic with estimated wire loads at the same high-pass corner, reaches -25.9 dB THD at 0.92 Vpp where pemlin's extracted channel reaches -60.3 dB at 1.00 Vpp, 34.4 dB better (thd_vs_conventional, stretch, at least 15 dB).

`signoff run signoff/pemlin_channel.toml` judges the drawn channel alone: zero DRC errors, an LVS match of the whole channel against its six design files, and the gain row on the extraction (39.93 to 39.99 dB). Both configurations hold a planted fault, listed below, which they must catch.

Rows marked unmet stand in signoff/pending with their best figure. The model bench (pemlin/model_bench.py) fits its blocks to the extracted leaves at each corner; on the second floating bias its pemlin_pr block run sweeps each half from S down and from S up, each from a fresh operating point (doc/failures/model_sweep_state.md). doc/datasheet.md still describes the model as fitted to the first floating bias.

The records in runs/ (crossings, datasheet runs, THD points, the model's records, mismatch and tolerance runs) and the datasheet's curves were made with the first floating bias and are not rerun yet; signoff/pending lists them. Only the layout picture is redrawn.

One weakness is known and written down. The junction leakage of the p+ diffusions on a at 70 C makes the pair one-sided at the fast corner (doc/failures/pr_junction_leakage.md). The second floating bias removed the other: during settle X now stays one V_SG above S, so S stays with a at the release and the output restarts within 0.2 mV (release, every corner and 10 samples). doc/design_review.rst, section "Second floating bias", tells why the bias is built as it is.

## Layout

layout/pemlin_layout.py (run by `make gds`) draws every leaf with the kit's PCells or by hand, one module a block, and layout/channel.py places and wires them in the top cell pemlin_channel. The capacitor array sits on top, the two pseudo-resistors on either side of the OTA below it, mirrored about the channel's axis with a (the OTA input) towards the OTA, and the CMFB and bias at the bottom. Each leaf brings its ports to Metal3 pads on its top or bottom edge; the top cell drops Metal3 stubs into the channels between the rows, runs each net on its own Metal4 track and climbs Metal3 risers in the side margins.

![layout of pemlin_channel](doc/plots/layout.png)

The picture is drawn from the GDS by tools/render_layout.py (`make layout_plot`). The datasheet, doc/datasheet.md, has the channel's curves at every corner and the model's records.

| cell | size (um) | layout |
|---|---|---|
| pemlin_caps | 177.3 x 190.8 | 17 x 16 grid of 8.11 um cap_cmim units, Cin of both sides in a common-centroid column pattern, Cf units symmetric about the centre, a ring of dummies on vss; xp and xn buses alike on Metal3, crossing once under the middle column |
| pemlin_ota | 112.0 x 98.2 | input pair in one well on tail, A B B A order with dummies at both ends; both halves mirrored about the cell's axis; input lanes crossing once on the axis |
| pemlin_pr | 50.3 x 66.3 | the pair hand-drawn on the cell's axis with the replica's halves under it, the reference ladder in 13 rows of one orientation, both mirror pairs side by side, G's capacitor in the X well, every other device a kit PCell; W well 3.70 x 42.90 um, X well 18.74 x 22.30 um |
| pemlin_cmfb | 155.2 x 84.5 | two mirrored halves, each with its tails, degenerated pair and rhigh bank; Miller capacitors at one edge |
| pemlin_bias | 60.6 x 9.3 | the three PMOS with gates on ibias alike, side by side |

The extraction gives xp and xn within 2.2 fF of each other (466.5 and 468.8 fF), 0.9 fF from each output to the input it feeds back to beside Cf itself, and at most 0.12 fF from an output to the other input. The wiring of S carries 4.7 fF (ac at tt, extracted netlist): 3.1 fF to X, 0.7 fF to the follower's drain and 0.4 fF to W and G, which all follow S, and 0.34 fF to vss. pr_dc's .ac of S gives the capacitance that S sees, 0.37 fF at code 4 and tt.

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | in | electrode inputs, AC coupled through 10 pF |
| outp, outn | out | differential output, common mode 0.6 V, 10 pF load each |
| vcm | in | 0.6 V common-mode reference, drives gates only |
| ibias | in | 100 nA drawn from the pin; the pin is the PMOS gate line of the whole channel |
| c2, c1, c0 | in | static pseudo-resistor code, default 4 (100), CMOS levels |
| settle | in | high closes the fast-settle switches across each pseudo-resistor |
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |

Hold settle high for at least 20 ms after power-up and after any electrode-offset step. The benches drive settle with a 10 ns fall (doc/failures/settle_release_timestep.md). With settle low the input nodes recharge only through the pseudo-resistors' femtoamperes, which takes minutes. The output restarts from the input's value at the moment settle falls, so a signal present then appears as an offset that decays with the high-pass time constant.

## pemlin_chop, the DC-coupled chopper variant

pemlin_chop is a second channel cell for DC-coupled sensors, such as a resistive bridge, where the AC-coupled channel's high-pass corner would remove the signal. It is built from the same leaves as a capacitively coupled chopper amplifier with a ripple-reduction loop, and its gain of 100 holds from DC. At this cut it is a schematic in first-cut sg13_hv transistors with estimated wire loads (the kit's cparasitic); it is not drawn, and its layout, faults, model and mismatch runs at slow and fast come next (signoff/pending).

```
 inp ─[chopper in]─ Cin ─ xp ─┬─ pemlin_ota_chop (choppers at the folding nodes ─ outp/outn
 inn ─[chopper in]─ Cin ─ xn ─┤        and the PMOS cascodes' sources)
                              │        ▲ correction into the folding nodes
                              │   pemlin_rrl ◄── outp, outn (sense, demodulate, integrate)
            Cf ─[chopper fb]──┘ ◄── outp/outn
            pemlin_pr from each OTA input to vcm; settle also shorts each Cf
 pemlin_clock: clk pin ─► non-overlapping phase1, phase2 and complements ─► every chopper
```

The input chopper moves the sensor's DC and low-frequency signal to f_chop ahead of Cin. The choppers inside the OTA demodulate it at both low-impedance node pairs, so that the input pair, the NMOS sinks and the PMOS sources all leave their offset and flicker at f_chop, and the feedback chopper modulates the output again ahead of Cf. The ripple loop senses the output through 100 fF, demodulates it with the same phases, integrates it on 4 pF and steers up to 58 nA between the folding nodes until the input pair's chopped offset leaves no ripple. f_chop is 8192 Hz: above 20 times the 250 Hz band, 340 times below the 2.8 MHz folding pole (ota_ac at tt, schematic), and a period of 2^-13 s that the simulator's clock breakpoints need (doc/failures/chop_pulse_breakpoint.md). The main loop's bandwidth with 10 pF loads is 3.9 kHz (ota_ac at tt, schematic), below f_chop, so the output recovers from each clock edge over most of a half period and carries a ripple that grows with the signal (about 6 mVpp at 0.2 V out, read at tt from an earlier cut of the step bench); the channel figures below are taken on averages over whole chopper periods, as an ADC that integrates over a chopper period sees the output.

| pin | direction | description |
|---|---|---|
| inp, inn, outp, outn, vcm, ibias, c2, c1, c0, vdd, vss | | as pemlin_channel, with inp and inn DC-coupled |
| settle | in | high after power-up: shorts each pseudo-resistor and each feedback capacitor |
| clk | in | CMOS clock at f_chop = 8192 Hz, duty cycle 50%, edges of a few tens of ns |

### Results

Figures from `signoff run signoff/pemlin_chop.toml` in a clean-clone CI run with the second floating bias in pemlin_pr, on the schematic (tt at 1.8 V and 27 C, slow and fast as for the channel), every one a row of the project's own: the specification names none for this variant. The configuration ends SIGNOFF PASS. Offset, ripple and held ripple are 10 mismatch samples at tt. Every channel bench starts from a supply ramp at 0 V (benches/chop/fixture.spice) with the bridge of 1 kohm a side (benches/chop/bridge.spice).

| row | limit | tt | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| function: SINAD of the 9.99 Hz tone on 2 mV DC | at least 40 dB | 60.61 | 61.22 | 59.70 | record | met |
| function from power-up, tt | at least 40 dB | 60.61 |  |  | record | met |
| DC gain, 1 mV step | 39.5 to 40.5 dB | 39.80 | 39.78 | 39.81 | step | met |
| gain at 9.99 Hz | 39.5 to 40.5 dB | 39.80 | 39.78 | 39.79 | record | met |
| input offset, 10 samples (least to greatest) | ±10 uV | -5.85 to 2.40 |  |  | zero | met |
| ripple at f_chop, ripple loop on, 10 samples | at most 5 mVpp | 0.082 to 1.39 |  |  | zero | met |
| ripple with the ripple loop held, 10 samples (stretch) | at most 5 mVpp | 0.57 to 2.79 | | | zero_held | not measured: no value from 2 of 10 samples |
| input noise, 0.5 to 250 Hz (estimate) | at most 1.5 uVrms | 0.700 | 0.684 | 0.788 | ota_noise | met |
| THD at 5 Hz, 1 Vpp, static transfer | at most -40 dB | -78.03 | -79.64 | -69.48 | levels | met |
| input impedance at 9.99 Hz, differential | at least 5 Mohm | 6.28 | 5.69 | 7.04 | record | met |
| power at 1.8 V | at most 11 uW | 7.34 |  |  | zero | met |
| settling after the input step, to 1% | at most 0.5 ms | 0.244 | 0.244 | 0.244 | step | met |
| overshoot after the input step | at most 5% | 0.000727 | 0.000324 | 0.000986 | step | met |
| ripple loop settling after a 5 nA kick | at most 3.5 ms | 1.83 | 1.83 | 2.08 | step | met |
| ripple 6 ms after power-up | at most 5 mVpp | 0.0254 | 0.0712 | 0.196 | zero | met |
| common-mode recovery after a 5 uA kick | at most 2 ms | 0.0256 | 0.0311 | 0.0272 | zero_held | met |
| common-mode ripple left after the kick | at most 1 mV | 0.272 | 0.164 | 0.388 | zero_held | met |
| gap between the phases | at least 5 ns | 17.21 | 21.95 | 15.36 | clock | met |
| both phases high at once | at most 0.1 V | 0.000385 | 0.000196 | 0.000592 | clock | met |
| folding pole over f_chop | at least 4 | 342.5 | 344.0 | 334.2 | ota_ac | met |
| phase margin of the main loop | at least 60 deg | 89.95 | 89.95 | 89.96 | ota_ac | met |
| OTA gain over the output swing | at least 80 dB | 96.44 | 101.4 | 85.62 | ota_dc | met |
| ripple loop's correction range | at least 30 nA | 57.63 | 56.95 | 58.59 | rrl_open | met |
| ripple loop's correction sign | 1 | 1 | 1 | 1 | rrl_open | met |

The noise figure is an estimate, not a simulation of the chopped channel: ngspice has no periodic noise analysis and its devices are silent in transient. benches/chop/ota_chop_noise.sp runs .noise of pemlin_ota_chop with the input chopper, held in phase 1, removes flicker for the devices ahead of the folding chopper, adds back the folded share of their flicker (0.8525 f_k/f_chop of the floor) and the cascodes' flicker, which stays in the band, and scales by (Cin + Cf + Cp)/Cin. The bridge's and the pseudo-resistors' noise are not in it.

The held-ripple row's sample figures come from each sample's first post script in the CI run (build/signoff/pemlin_chop/spec/zero_held/tt_sample_N/post.log). signoff took no value from 2 of the 10 samples, because the common-mode recovery that the same bench then measures looks at each output alone, and the held ripple keeps each output tens of millivolts from vcm; that item is on signoff/pending. The nominal runs measure 0.004 to 0.012 mVpp with the loop held, since the schematic without mismatch has no offset to chop.

CI's records are short. chop_function fits its figure over 200 chopper periods, a quarter of the tone's period, and chop_thd takes the static transfer at 16 phases of the 5 Hz sine. `make chop_long` runs one whole period of each at tt, into runs/chop_long_tt.txt. Over the whole 9.99 Hz period, whose input sweeps 0 to 4 mV, SINAD is 51.1 dB, the gain 39.80 dB and the input impedance 6.37 Mohm (schematic): the quarter-period window reads about 10 dB better, and both meet the 40 dB row. The recorded 5 Hz run drove twice the intended amplitude through a deck error and clipped at 1.81 Vpp; the deck is corrected and the 1 Vpp run is not made yet (signoff/pending).

## Using it

```
.ci/run          # install the Python packages, check the tools, then make test
make test        # pytest, the GDS, then signoff run on every configuration, one after another
```

With the first floating bias and the three configurations side by side, .ci/run took 2195 s (36.6 min) on a clean clone with an empty HOME, on this machine's 8 cores. With the second bias's benches on the extraction, side by side ran the long tone records past their time-outs (doc/failures/signoff_side_by_side.md), so the configurations now run one after another. In that order a clean-clone .ci/run with an empty HOME took 5689 s (94.8 min): signoff/pemlin.toml spent 3323 s on its rows, set by powerup's 2 s records at trtol 0.5 and thd_ref, and 248 s on its faults, signoff/pemlin_channel.toml under a minute, and signoff/pemlin_chop.toml 2072 s on its rows. This is far over the 30-minute aim, and it stands on signoff/pending.

| target | what it does |
|---|---|
| make gds | draws build/layout/pemlin.gds |
| make layout | the GDS, then DRC, LVS and extraction of the drawn channel |
| make layout_plot | doc/plots/layout.png from the GDS |
| make typical, make blocks | every channel bench or block bench at tt, with its figures |
| make corners | every channel bench at slow and fast, with its figures |
| make model | the model bench at tt, slow and fast, into runs/model_CORNER.txt |
| make records | the model's long records at every corner (THD and SINAD against amplitude at 1, 5 and 40 Hz, offset-step recovery, baseline under one-sided pulses), into runs/records_CORNER.txt and runs/thd_amplitude_model.csv |
| make datasheet_runs, make thd_points | the transistor runs behind the datasheet's curves, into build/datasheet/ and runs/ |
| make datasheet | the datasheet's plots in doc/plots/ |
| make crossings | block benches and thd at ss, 1.62 V, 70 C; ff, 1.62 V, 70 C; ss with best-case and ff with worst-case passives, into runs/crossings.txt |
| make mismatch | thd at fast over 10 mismatch samples, into runs/thd_mismatch_fast.txt |
| make caps_matched | cmrr over 30 samples on the schematic with and without capacitor mismatch, into runs/cmrr_caps_matched_tt.txt |
| make tolerance | pr_dc with gmin and abstol ten times lower and thd with reltol ten times tighter, into runs/ |
| make caps | regenerates design/pemlin_caps.spice |
| make chop_long | pemlin_chop's long records at tt, one whole 10 Hz and one whole 5 Hz period, into runs/chop_long_tt.txt |

| folder | contents |
|---|---|
| design/ | one SPICE subcircuit per block, and the channel top levels (pemlin_channel, pemlin_channel_conv, pemlin_chop) |
| layout/ | the layout script, one module per block and the top cell |
| benches/ | ngspice decks, the bench fixture and the channel includes; benches/chop/ for pemlin_chop |
| pemlin/ | THD, SINAD, corner-frequency, phase-margin, settling and recovery extraction for the benches' post scripts; the channel model (model.py), its block runs (blocks.py), its command bench (model_bench.py) and its records (records.py) |
| signoff/ | the three configurations, the limits files and the pending list |
| tests/ | pytest cases, their generated inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, notes on design failures and plots |
| runs/ | recorded runs too long or too special for CI |
| tools/ | generators, recorded-run scripts and their configurations |

## Planted faults

| fault | configuration | must fail |
|---|---|---|
| tests/faults/loop_mirror_diode_short.patch: the PMOS diode of the mirror that returns the replica's current to G drawn 2 um long instead of 8 um, in the schematic and the layout script alike | signoff/pemlin.toml | hp_corner (fHP at code 4 rises about four to five times, past 0.5 Hz) |
| tests/faults/caps_row_link.patch: the capacitor array's side columns joined from row 2, so one unit a column is left off | signoff/pemlin_channel.toml | lvs |
| tests/faults/follower_well_supply.patch: the X well (follower, cascode, well driver, level shift, G's capacitor) tied to vdd instead of X, in the schematic and the layout script alike | signoff/pemlin.toml | model_cs (C_S rises from under 1 fF to about 27 fF in pr_dc at tt) |

## Tools

- signoff, the project's sign-off. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.
- ngspice 45 with the OSDI models of the kit, and Magic, Netgen and KLayout, which signoff runs for extraction, LVS and DRC.
- The IHP SG13G2 open PDK under $PDK_ROOT (default /opt/pdk).
- The kit's Python ($PYTHON_EXE, default /opt/eda/bin/python3) with the klayout module, for the layout script.
- Python 3.11 with numpy, scipy, pytest and matplotlib at the versions in requirements.txt. scipy is pinned to 1.17.1 because 1.18 needs Python 3.12.
- make.

## Simulation notes

The pseudo-resistor carries femtoamperes, so gmin and abstol are 1e-18 in both configurations. With the settle switches open, ngspice cannot resolve the femtoampere balance that sets S and the OTA inputs, so the small-signal benches (ac, noise, cmrr, fhp_match) include benches/channel_holds.spice, which puts 1e30 H inductors from each S to its OTA input and from each OTA input to the opposite output on the inner nets of the instance (xdut.sp, xdut.xp). They give the DC state that a settle pulse leaves, carry no signal above 1 uHz, and hold whatever netlist signoff supplies. Transient benches start with settle high and release it at 1 ms (20 ms in powerup). Magic extracts no n-well diode, so every deck with the channel includes benches/channel_wells.spice, with the W and X well diodes at their drawn sizes and the nodesets that let the operating point converge on the extraction; the ac bench prints the held operating point, so that an element on a lost inner net fails a row. doc/failures/channel_operating_point.md has the details.

The loop bench cuts both loops at the OTA outputs with the CMFB's Miller capacitors on the driver side, so that the Miller loop stays closed (doc/failures/common_mode_loop_cut.md).

The pemlin_chop benches start at 0 V and ramp the supply, bias, vcm, code, settle and bridge in 100 us, because Newton finds no operating point of the chopped channel at full supply (doc/failures/chop_operating_point.md). Their fixture sets trtol 1, which the ramp needs, and abstol 1e-13 in place of the configuration's 1e-18, at which every clock edge crawls through the capacitor array's series resistors (doc/failures/chop_capacitor_array_abstol.md); the block benches of pemlin_chop keep 1e-18. A chopped transient takes about 360 time points per clock period and 20 to 40 s of one core per simulated millisecond, so CI's records run 3 to 33 ms.

pemlin has no logic, so no logic bench, flow or logic fault applies. The chopper's phase generator, pemlin_clock, is a few sg13_hv gates in the schematic, not synthesised logic.
