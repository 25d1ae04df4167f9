# aureate-ladder datasheet

aureate-ladder is a complex third-order Butterworth band-pass filter for the 20 MHz low IF of a 5 GHz OFDM receiver, on IHP SG13G2. It passes 10 to 30 MHz and rejects the image band at -10 to -30 MHz. The figures below come from the sign-off run named above the results table. The filter benches simulate the drawn pole pair as extracted (capacitance only) and every other block as its schematic; each row names its bench and netlist.

## Operation

A complex input at +f has Q 90 deg behind I. The filter passes such a signal in 10 to 30 MHz and attenuates the same signal at -f, its image. The gain from each differential input pin pair (through the mixer's 500 Ohm a pin) to the matching output pair is about -3.2 dB at the passband peak (f0 bench at tt, the run behind the plot below). Of this, 2.5 dB is set on purpose by the input cell, which is 1.5g rather than the 2g of a 0 dB ladder, because the lower swing at every node is what holds IM3 at ff_hot. Most of the rest is the divider formed by the 2 pF input coupling capacitors and the input cells' gates.

Every integrator is a Nauta inverter transconductor on 1.2 V sg13_lv devices. Their g follows the supply vreg, which a constant-gm loop sets so that one g equals 1/Rref (200 uS with 5.0 kOhm). The two cancelling PMOS of every cell sit in an n-well on vq, which q_bias holds 40 to 89 mV above vreg (gm_cell at ff_hot and ss_cold, sign-off run of 4c2dbfc). The drop is a resistor times the sum of an lv PMOS Vsg/R and an lv NMOS Vgs/R current less a pnp Vbe/R current, all made from vdd, so it follows both thresholds and temperature but not vreg. It keeps each cell's residual output conductance between -0.41 and -0.56% of its g at the three corners, and within -0.26 to -0.69% at the ten crossings of doc/crossings.md. The slightly negative residual gives back the drawn filter's loss at 20 MHz. The capacitor spread that the loop cannot see is removed by the static 4-bit trim at the pins, which moves every node capacitance by one LSB of 2.67% of nominal a code. Code 0 is -20% and code 15 is +20% of nominal, and code 8 is 1.3% above it. Trim is set once, for example at test, to the code whose centre frequency is nearest 20 MHz.

| Parameter | Value |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Reference resistor | 5.0 kOhm between rref_p and rref_n, off chip, 1% or better (see below) |
| Source | 500 Ohm a pin (mixer) |
| Load | 2 pF a pin (ADC) |
| Trim | 4 bits, static, 1.2 V CMOS levels; one LSB is 2.67% of node capacitance |
| Output common mode | about 0.45 V |
| Regulated cell supply vreg | 0.88 V (ff, -40 C, 1.98 V) to 1.21 V (ss, 125 C, 1.62 V), 1.02 V at tt (gm_cell, `make crossings` and the sign-off run); the regulator's target is clamped at 1.38 to 1.50 V |
| Cancelling-PMOS well vq | vreg plus 40 to 89 mV over the corners, limited at 1.45 to 1.47 V absolute by a bandgap knee |
| Decoupling on vreg | 5 nF of lv NMOS gate capacitance inside the regulator (0.41 mm2 of gate, most of the IP's area). Half of it would leave IM3 unchanged (-38.8 dBc at ff_hot), but the regulator's margin at ss_cold would fall to 33.8 deg with the present compensation, so the full 5 nF stays |
| Start-up | see the startup row below (func bench, vreg within 1% of its final value after the start of a 10 us supply ramp) |
| Supply current | see the supply_current and supply_current_corners rows below; at ff_hot about 0.4 mA of it is gate leakage of the vreg decoupling |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in_ip, in_in, in_qp, in_qn | input | I and Q from the mixer, AC-coupled on chip |
| out_ip, out_in, out_qp, out_qn | output | I and Q to the ADC |
| trim3..trim0 | input | capacitor trim code, trim3 is the MSB |
| rref_p, rref_n | analog | reference resistor |

## Reference resistor and trim range

Every g is set to 1/Rref, so the centre frequency scales as 1/Rref and the trim takes up the
resistor's error along with the capacitor spread. One code is 2.67% of node capacitance, so each 1%
of resistor error costs 0.37 of a code. Over the model's 200 mismatch draws at the three locked
corners the nearest codes run from 3 (ss_cold) to 12 (ff_hot), and over its 1,000 draws a corner
from 1 to 13 (code_min and code_max of the model bench in the sign-off run named above the results
table, and doc/model_records.md). So the draws' own tails leave one code free at the low end and two
at the high end, and a 1% resistor takes 0.4 of a code of that. A looser resistor needs the tails
checked again with `make model-records`. The resistor's temperature coefficient reaches the filter in the same way, so a
resistor of 100 ppm/K moves f0 by a further 1.65% over -40 to 125 C on top of the drift below.

The trim is set once, for example at test at 27 C, and held. With the code chosen at 27 C, f0 stays
within 1.82% (tt), 2.19% (ss_cold) and 0.79% (ff_hot) of 20 MHz from -40 to 125 C, against the 4%
that the centre-frequency row allows (doc/drift.md, `make drift` on commit 4c2dbfc).

![f0 at a held code](drift.png)

## Results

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

Each row names its bench and its netlist. The filter benches (irr, f0, ripple, im3, noise, idd,
func) simulate the extracted pole pair in every ladder node and the schematics of the other blocks.
The model rows come from `aureate/model.py`, a nodal analysis of the ladder whose parameters the
model bench measures at the same corner: the unit cell biased as in the filter, 100 unit cells, 40
trim arrays and 40 pads with the kit's mismatch models, the trim array at all 16 codes with its drawn
bit-net wiring, one extracted pole pair for its node wiring, and 30 copies of the tuning loop,
regulator and q_bias with mismatch for the g error and well-bias error that every cell shares. Each
of its 200 draws takes its own nearest code. The same bench runs the transistor filter at its
nearest code, and the model is held to it on image rejection at -20 MHz (model_agreement) and at the
band edge (model_edge_error). Rows that are still missed stand in signoff/pending with their reasons.

## Curves

![Complex response at the three corners](response_corners.png)

![Image rejection across the band](image_rejection.png)

The +f response is the wanted channel and the -f response its image, each as the power of I and Q
at the nearest code. Image rejection is the ratio of the two at the same |f|.

![Power-up and the two tones at tt](startup_tt.png)

![IM3 spectrum at ff_hot](im3_spectrum.png)

![Output noise density](noise_density.png)

The output noise is an estimate from .noise on the transistors (ngspice's devices are silent in a
transient), at 125 C as the output_noise row.

![Model: band-edge image rejection over 1,000 draws](model_histogram.png)

The histogram is the model's worst image rejection over 10 to 30 MHz for 1,000 draws a corner, with
the first percentile dotted and the specification's 25 dB solid (doc/model_records.md, with the IM3
of the model against tone level). The first six curves are drawn by doc/plots.py (`make plots`), the
histogram by doc/model_records.py (`make model-records`) and the drift by doc/drift.py (`make
drift`). Each names its commit in its title.

## Layout

Only the pole pair is drawn so far. Each of the three ladder nodes is one pole pair, so the filter holds three.

![Drawn pole pair](pole_pair_layout.png)

The plot is made by doc/layout_plot.py from build/gds/pole_pair.gds (`make layout-plot` on commit 2e14857). The I and Q trim arrays are one 8 x 8 grid of cap_cmim units inside a ring of dummies tied to vss. Each column carries one top-plate net (I p, Q p, Q n, I n, I n, Q n, Q p, I p from left to right), so every net has two columns mirrored about the centre, and every column holds the same bits in the same rows (bit 0 or a dummy at the bottom, then bit 1, and bits 2 and 3 above). Each column has its own bit switches in two rows just below the grid, so a bit net never leaves its column; each bit's units have their own side (11.14, 11.125, 11.055 and 10.975 um for bits 0 to 3), which gives back the wiring that the bit's net carries a unit. The four fixed capacitors lie in a row below the switches in the order I, Q, Q, I. The two cross-coupling cells sit below the arrays as mirror images, with their input, diode and cancelling pairs each in one row in the order A A B B B B A A. The cancelling PMOS of each cell have their own n-well on vq.

| Figure (pole_pair sign-off run of 2e14857) | Value |
|---|---|
| Drawn area of one pole pair | 34,819 um2 (about 129 x 270 um) |
| Extracted wiring capacitance, all nets | 1,248 fF |
| Wiring on each node port (ip, in, qp, qn) | 66 to 68 fF |
| Wiring on each top-plate net (pc, nc of I and Q) | 98 to 105 fF |
| Wiring on a bit net a unit, bits 0 to 3 | 15.2, 14.6, 13.2 and 10.3 fF |
| DRC (kit's KLayout deck) and LVS | zero errors, matched |

The trim_span rows read the schematic array with each bit net's extracted wiring added (benches/bit_wiring.inc, written from the extraction by layout/bit_wiring.py and compared with it in CI), since trim_cap itself holds none.

## Area

Only the pole pair is drawn. For the other blocks the area is the sum of their devices (W x L of
every MOSFET, w x l of every capacitor and resistor and the collector area of every pnp), which
leaves out wiring, spacing and wells, so drawn blocks will be larger. The pole pair's own devices come to 8,340 um2 against 34,819 um2
drawn.

| Block | Basis | Each (um2) | Count | Area (um2) |
|---|---|---|---|---|
| pole_pair | drawn, bounding box | 34,819 | 3 | 104,458 |
| ladder outside its pole pairs | devices | 9,478 | 1 | 9,478 |
| gm_tune | devices | 25,006 | 1 | 25,006 |
| ldo without its vreg decoupling | devices | 4,787 | 1 | 4,787 |
| ldo vreg decoupling | devices | 409,600 | 1 | 409,600 |
| q_bias | devices | 9,528 | 1 | 9,528 |
| Total | | | | 562,858 |

The table is made by doc/area.py (`make area`, doc/area.md). The vreg decoupling is three quarters
of the IP. It stays at 5 nF, because the regulator's compensation is set for it.
