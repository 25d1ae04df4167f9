# aureate-ladder

aureate-ladder is a complex gm-C band-pass filter on IHP SG13G2 for the 20 MHz low IF of a 5 GHz OFDM receiver. It passes the wanted channel from 10 to 30 MHz and rejects its image at -20 MHz. The filter is a third-order Butterworth low-pass ladder shifted to 20 MHz by transconductors cross-coupled between the I and Q paths. Every integrator is a Nauta inverter transconductor on 1.2 V sg13_lv devices, and the filter is tuned by moving the supply of those inverters: a constant-gm loop forces a replica cell to the inverse of an off-chip 5.0 kOhm resistor and sets the regulator that makes that supply. Each cell's residual output conductance is held near -0.5% of its g, which gives back the drawn filter's loss at 20 MHz, by the n-well of its two cancelling PMOS. A small generator lifts that well above the supply by a drop that follows the lv PMOS and NMOS thresholds less a pnp Vbe, all from vdd, so the drop does not move with vreg. A static 4-bit capacitor trim at the pins removes the capacitor spread that the loop cannot see.

```
 in_ip/in_in ──┤2p├─┐     ┌──────────── ladder (I and Q paths) ─────────────┐
 in_qp/in_qn ──┤2p├─┼───► │ gm_in ─► node 1 ◄─► node 2 ◄─► node 3 ──────────┼──► out_ip/in, out_qp/qn
                    │     │ each node is a pole_pair: I and Q trim_cap      │     (ADC, 2 pF a pin)
 trim3..trim0 ──────┼───► │ arrays and two 2g cross-coupling cells          │
                    │     └───────────────────▲─────────────────────▲───────┘
                 vcm│                    vreg │                  vq │ (wells of the cancelling PMOS)
 rref_p ─┐   ┌──────┴─────────┐  vref  ┌──────┴────────────────┐  ┌─┴───────────────┐
  5.0 k  ├──►│ gm_tune        ├───────►│ ldo: Miller error amp ├─►│ q_bias          │
 rref_n ─┘   │ replica + int. │        │ hv PMOS pass, clamp   │  │ drop above vreg │
             └────────────────┘        └──────▲────────────────┘  └─────────────────┘
                                              └── vdd 1.62 to 1.98 V
```

## Pins

| Pin | Kind | Notes |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in_ip, in_in, in_qp, in_qn | input | from the mixer (500 Ohm a pin), AC-coupled on chip and biased to vcm |
| out_ip, out_in, out_qp, out_qn | output | to the ADC (2 pF a pin), common mode near 0.45 V |
| trim3..trim0 | input | static code, 1.2 V CMOS levels |
| rref_p, rref_n | analog | off-chip 5.0 kOhm between them |

## Results

The table is made by doc/results.py from the last whole sign-off runs (`signoff run signoff/aureate_ladder.toml` and `signoff run signoff/pole_pair.toml`, kept in build/signoff/*/spec/values.csv). Each figure is at the corner of its column, on the netlist that its last column names: the filter benches simulate the extracted pole pair in every ladder node and the schematics of the other blocks, trim_span the schematic array with its extracted bit-net wiring, and the block benches the schematics. The model rows come from the model bench, which runs its block decks and the transistor filter at the corner and then the Python model. A row with draws shows the worst of its mismatch samples. Rows with no value in a column are not run at that corner. The rows that are missed stand in signoff/pending with their reasons.

<!-- results: made by doc/results.py -->
Sign-off run of commit 4c2dbfc.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| image_rejection | at least 30 | dB | 36.46 | 36.17 | 36.72 | irr, worst of 10 draws | extracted pole pair, schematic elsewhere |
| centre_frequency | 19.2 to 20.8 | MHz | 19.76 | 19.78 | 19.84 | f0 | extracted pole pair, schematic elsewhere |
| gain_ripple | at most 1.5 | dB | 1.113 | 1.157 | 1.128 | ripple | extracted pole pair, schematic elsewhere |
| im3 | at most -35 | dBc | -47.14 | -46.45 | -37.94 | im3 | extracted pole pair, schematic elsewhere |
| output_noise | at most 300 | uV | 149.8 | 150 | 148.6 | noise | extracted pole pair, schematic elsewhere |
| supply_current | at most 5 | mA | 3.148 |  |  | idd | extracted pole pair, schematic elsewhere |
| image_rejection_model | at least 25 | dB | 26.15 | 25.81 | 26.19 | model | model, from block runs at the corner (extracted pole pair in its transistor AC) |
| image_rejection_stretch | stretch, at least 38 | dB | 36.46 | 36.17 | 36.72 | irr, worst of 10 draws | extracted pole pair, schematic elsewhere |
| centre_frequency_untrimmed | quoted | MHz | 19.76 | 18.7 | 20.92 | f0 | extracted pole pair, schematic elsewhere |
| function_typical | at least 30 | dB | 37.03 |  |  | func | extracted pole pair, schematic elsewhere |
| function | at least 30 | dB | 37.03 | 36.7 | 37.06 | func | extracted pole pair, schematic elsewhere |
| startup | at most 50 | us | 13.12 | 17.89 | 8.585 | func | extracted pole pair, schematic elsewhere |
| regulator_stability | at least 45 | deg | 94.58 | 73.65 | 93.94 | reg_loop | schematic |
| tuning_stability | at least 45 | deg | 94.03 | 95.59 | 88.74 | tune_loop | schematic |
| model_agreement | at most 2 | dB | 0.03002 | 0.04849 | 0.01193 | model | model, from block runs at the corner (extracted pole pair in its transistor AC) |
| unit_output_conductance | -0.75 to -0.25 | % | -0.556 | -0.4077 | -0.4881 | gm_cell | schematic |
| unit_matching | at most 0.01 |  | 0.004253 |  |  | gm_match, sigma/mean of 200 draws | schematic |
| unit_output_conductance_matching | at most 0.367 | % | 0.3475 |  |  | gm_match, sigma of 200 draws | schematic |
| supply_current_corners | quoted | mA | 3.148 | 2.365 | 4.918 | idd | extracted pole pair, schematic elsewhere |
| unit_output_capacitance | quoted | fF | 85.43 | 82.99 | 89.49 | cell_cap | schematic |
| well_sweep_zero_bias | quoted | % | -2.669 | -3.517 | -1.513 | well_sweep | schematic |
| well_bias_peak | at most 1.55 | V | 1.465 | 1.497 | 1.419 | vq_range | schematic |
| well_bias_peak_high_supply | at most 1.55 | V | 1.467 | 1.507 | 1.419 | vq_range | schematic |
| well_bias_floor | at least -0.2 | V | -0.04596 | -0.02105 | -0.05793 | vq_range | schematic |
| well_bias_startup | at most 15 | us | 10.82 | 10.87 | 10.63 | q_start | schematic |
| well_bias_saturation_margin | at least 50 | mV | 187.8 | 89.43 | 54.58 | q_bias_op | schematic |
| well_bias_vreg_rejection | at most 3 | mV | 0.017 | 0.0323 | 0.0118 | q_bias_op | schematic |
| well_bias_drop_mismatch | at most 1 | mV | 0.7449 | 0.7811 | 0.7727 | q_bias_op, sigma of 30 draws | schematic |
| well_bias_drop | quoted | mV | 70.06 | 88.57 | 40.13 | q_bias_op | schematic |
| well_bias_supply_current | quoted | uA | 31.85 | 33.23 | 26.99 | q_bias_op | schematic |
| image_rejection_band_edge | at least 25 | dB | 26.22 | 25.86 | 26.23 | irr, worst of 10 draws | extracted pole pair, schematic elsewhere |
| gain_ripple_mismatch | at most 1.5 | dB | 1.17 | 1.291 | 1.287 | ripple, worst of 10 draws | extracted pole pair, schematic elsewhere |
| im3_mismatch | at most -35 | dBc |  |  | -37.87 | im3, worst of 3 draws | extracted pole pair, schematic elsewhere |
| trim_span_low | at most -19.5 | % | -19.99 |  |  | trim_span | schematic array with its extracted bit-net wiring |
| trim_span_high | at least 19.5 | % | 19.98 |  |  | trim_span | schematic array with its extracted bit-net wiring |
| trim_step_min | at least 0.85 | LSB | 0.9981 | 1.097 | 0.8974 | trim_span | schematic array with its extracted bit-net wiring |
| trim_step_max | at most 1.15 | LSB | 1 | 1.1 | 0.9018 | trim_span | schematic array with its extracted bit-net wiring |
| regulator_dropout | at most 0.15 | V |  | 0.112 |  | ldo_dropout | schematic |
| regulator_saturation_margin | at least 100 | mV | 227.2 | 162.8 | 147.9 | ldo_margin | schematic |
| regulator_clamp | at most 1.55 | V | 1.427 | 1.486 | 1.37 | ldo_clamp | schematic |
| regulator_clamp_high_supply | at most 1.55 | V | 1.431 | 1.492 | 1.37 | ldo_clamp | schematic |
| rref_short_clamp | at most 1.55 | V | 1.382 | 1.363 | 1.35 | clamp | schematic |
| rref_short_peak | at most 1.55 | V | 1.382 | 1.363 | 1.351 | clamp | schematic |
| tune_saturation_margin | at least 100 | mV | 174.6 | 212.3 | 117.3 | tune_margin | schematic |
| replica_saturation_margin | at least 50 | mV | 176.9 | 266.8 | 65.42 | tune_margin | schematic |
| tuning_g_error | -1 to 1 | % | -0.6812 | -0.5121 | -0.4734 | tune_start | schematic |
| tuning_crossover | 100 to 300 | kHz | 188.4 | 117.3 | 293 | tune_loop | schematic |
| tuning_startup | at most 35 | us | 13.17 | 18.14 | 8.733 | tune_start | schematic |
| centre_frequency_mismatch | 19.2 to 20.8 | MHz | 19.72 to 20.26 | 19.69 to 20.26 | 19.73 to 20.22 | f0, range of 10 draws | extracted pole pair, schematic elsewhere |
| trim_headroom | 1 to 14 |  | 6 to 9 | 4 to 7 | 9 to 11 | f0, range of 10 draws | extracted pole pair, schematic elsewhere |
| model_edge_error | at most 0.5 | dB | 0.07021 | 0.06927 | 0.05223 | model | model, from block runs at the corner (extracted pole pair in its transistor AC) |
| model_band_edge_median | quoted | dB | 26.48 | 26.22 | 26.48 | model | model, from block runs at the corner (extracted pole pair in its transistor AC) |
| model_band_edge_sigma | quoted | dB | 0.1754 | 0.1999 | 0.1571 | model | model, from block runs at the corner (extracted pole pair in its transistor AC) |
| model_ripple_p99 | quoted | dB | 1.172 | 1.259 | 1.251 | model | model, from block runs at the corner (extracted pole pair in its transistor AC) |
| model_noise | quoted | uV | 126.5 | 109.3 | 148.7 | model | model, from block runs at the corner (extracted pole pair in its transistor AC) |
| model_im3 | quoted | dBc | -51.43 | -44.69 | -40.9 | model | model, from block runs at the corner (extracted pole pair in its transistor AC) |
| model_centre_frequency_untrimmed | quoted | MHz | 19.84 | 18.74 | 20.89 | model | model, from block runs at the corner (extracted pole pair in its transistor AC) |
| model_trim_span | at least 48.4 | % | 51.91 |  |  | model | model, from block runs at the corner (extracted pole pair in its transistor AC) |
| pole_frequency | 32.5 to 40.5 | MHz | 36.05 | 34.25 | 38.1 | pole | extracted |

Sigma of the worst image rejection over 10 to 30 MHz at each corner:

| Corner | Transistors, irr bench (dB) | Model (dB) |
|---|---|---|
| tt | 0.203 (10 draws) | 0.175 (200 draws) |
| ss_cold | 0.224 (10 draws) | 0.200 (200 draws) |
| ff_hot | 0.210 (10 draws) | 0.157 (200 draws) |
<!-- end of results -->

## Running it

Two commands do everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make results` | installs what the benches need, draws the pole pair, runs the filter's benches at the typical corner (irr and f0 with their ten mismatch draws) and prints one line of figures for each; it stops with the bench's status when a bench fails or misses a row, and took 11 minutes (672 s) on a scratch clone of e93e898 with this Makefile and the new benches copied in, on this project's 8-core machine |
| `make test` | installs what the tests need and runs the tests of the measurement code, the model and the characterisation |

`make layout` draws the pole pair (build/gds/pole_pair.gds) from its KLayout script with the Python that has the klayout module (`$PYTHON_EXE`). `make signoff` draws it and runs both sign-off configurations: `signoff run signoff/pole_pair.toml` (DRC, LVS, extraction and the pole pair's own row) and `signoff run signoff/aureate_ladder.toml` (every row of the specification, with the filter benches on the extracted pole pair and the model bench at every corner). `make bit-wiring` extracts the drawn pole pair and rewrites benches/bit_wiring.inc, the bit nets' wiring that trim_span adds to the schematic array, and `make bit-wiring-check` fails if the committed file no longer matches the drawing. `.ci/run` runs the tests, draws the layout, runs that check and both sign-off configurations, and then prints the pending list and the wall time.

Records too long for CI are make targets whose results are committed in doc/:

| Command | Record |
|---|---|
| `make -j6 plots` | the datasheet's curves (response and image rejection at three corners, start-up, IM3 spectrum, noise density) |
| `make model-records` | the model's band-edge histogram over 1,000 draws a corner, with and without the shared errors, and its IM3 against tone level (doc/model_records.md) |
| `make drift` | f0 with the trim code set at 27 C and held from -40 to 125 C at every corner (doc/drift.md) |
| `make area` | area by block (doc/area.md) |
| `make crossings` | the blocks' shortest benches at the crossings of the specification's ranges (doc/crossings.md) |

The project needs the `signoff` command, which is installed on the project's machines, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows of the specification are missed or not built, they stand in `signoff/pending` with their reasons and the run ends `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file: nauta_gm, trim_cap, pole_pair, ladder, gm_tune, ldo, q_bias and the top aureate_ladder |
| benches/ | ngspice decks, one for each bench name of the sign-off, and in benches/model/ the decks that the model bench fills in at each corner |
| aureate/ | the measurement code (image rejection, centre frequency, ripple, IM3, transient function) that the benches' post steps call, the model of the ladder (model.py), and the model bench's block runs (characterise.py, model_bench.py) |
| layout/ | the pole pair's KLayout scripts: kit access (pdk.py), the interleaved trim arrays, the cross-coupling cells and the block that joins them |
| signoff/ | the sign-off configurations (the whole IP and the drawn pole pair), the locked limits and the pending list |
| tests/ | tests of the measurement code, their inputs (cases/) and the planted faults (faults/) |
| doc/ | the datasheet, the design review, the design failures met, the crossing runs, and the generators of the plots and tables |
