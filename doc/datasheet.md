# aureate-ladder datasheet

aureate-ladder is a complex third-order Butterworth band-pass filter for the 20 MHz low IF of a 5 GHz OFDM receiver, on IHP SG13G2. It passes 10 to 30 MHz and rejects the image band at -10 to -30 MHz. The figures below come from the sign-off run of the schematic (no layout yet), named per row by its bench.

## Operation

A complex input at +f has Q 90 deg behind I. The filter passes such a signal in 10 to 30 MHz and attenuates the same signal at -f, its image. The gain from each differential input pin pair (through the mixer's 500 Ohm a pin) to the matching output pair is about -3.2 dB at the passband peak (f0 bench at tt). Of this, 2.5 dB is set on purpose by the input cell, which is 1.5g rather than the 2g of a 0 dB ladder, because the lower swing at every node is what holds IM3 at ff_hot. Most of the rest is the divider formed by the 2 pF input coupling capacitors and the input cells' gates.

Every integrator is a Nauta inverter transconductor on 1.2 V sg13_lv devices. Their g follows the supply vreg, which a constant-gm loop sets so that one g equals 1/Rref (200 uS with 5.0 kOhm). The two cancelling PMOS of every cell sit in an n-well on vq, which q_bias holds 69 to 102 mV above vreg (gm_cell at ff_hot and ss_cold). That drop follows the lv PMOS threshold and keeps each cell's residual output conductance between +0.1 and +0.3% of its g at the three corners, which the terminations of nodes 1 and 3 take up. The capacitor spread that the loop cannot see is removed by the static 4-bit trim at the pins, which moves every node capacitance by one LSB of 2.67% of nominal a code. Code 0 is -20% and code 15 is +20% of nominal, and code 8 is 1.3% above it. Trim is set once, for example at test, to the code whose centre frequency is nearest 20 MHz.

| Parameter | Value |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Reference resistor | 5.0 kOhm between rref_p and rref_n, off chip |
| Source | 500 Ohm a pin (mixer) |
| Load | 2 pF a pin (ADC) |
| Trim | 4 bits, static, 1.2 V CMOS levels; one LSB is 2.67% of node capacitance |
| Output common mode | about 0.45 V |
| Regulated cell supply vreg | 0.88 V (ff, -40 C, 1.98 V) to 1.21 V (ss, 125 C, 1.62 V), 1.02 V at tt; the regulator's target is clamped at 1.38 to 1.50 V |
| Cancelling-PMOS well vq | vreg plus 69 to 102 mV over the corners, limited near 1.45 V absolute |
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

## Results

<!-- results: made by doc/results.py -->
Sign-off run of commit 9eff8c5.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| image_rejection | at least 30 | dB | 35.94 | 35.86 | 35.36 | irr, worst of 10 draws | schematic |
| centre_frequency | 19.2 to 20.8 | MHz | 20.28 | 19.99 | 19.94 | f0 | schematic |
| gain_ripple | at most 1.5 | dB | 1.239 | 0.9669 | 1.386 | ripple | schematic |
| im3 | at most -35 | dBc | -42.93 | -40.89 | -35.92 | im3 | schematic |
| output_noise | at most 300 | uV | 136.9 | 144.2 | 133 | noise | schematic |
| supply_current | at most 5 | mA | 3.141 |  |  | idd | schematic |
| image_rejection_stretch | stretch, at least 38 | dB | 35.94 | 35.86 | 35.36 | irr, worst of 10 draws | schematic |
| centre_frequency_untrimmed | quoted | MHz | 19.72 | 18.28 | 21.51 | f0 | schematic |
| function_typical | at least 30 | dB | 36.02 |  |  | func | schematic |
| function | at least 30 | dB | 36.02 | 36.41 | 35.64 | func | schematic |
| startup | at most 50 | us | 14.93 | 23.88 | 12.97 | func | schematic |
| regulator_stability | at least 45 | deg | 96.99 | 79.28 | 94.02 | reg_loop | schematic |
| tuning_stability | at least 45 | deg | 80.13 | 82.02 | 81.41 | tune_loop | schematic |
| unit_output_conductance | 0 to 0.5 | % | 0.7438 | 0.1426 | 1.749 | gm_cell | schematic |
| unit_matching | at most 0.01 |  | 0.004198 |  |  | gm_match, sigma/mean of 200 draws | schematic |
| trim_span_low | at most -19.5 | % | -20.18 |  |  | trim_span | schematic |
| trim_span_high | at least 19.5 | % | 20.17 |  |  | trim_span | schematic |
| trim_step_min | at least 0.85 | LSB | 0.9998 | 1.101 | 0.8988 | trim_span | schematic |
| trim_step_max | at most 1.15 | LSB | 1.027 | 1.128 | 0.9251 | trim_span | schematic |
| regulator_dropout | at most 0.15 | V |  | 0.112 |  | ldo_dropout | schematic |
| regulator_clamp | at most 1.55 | V | 1.441 | 1.501 | 1.377 | ldo_clamp | schematic |
| regulator_clamp_high_supply | at most 1.55 | V | 1.445 | 1.506 | 1.377 | ldo_clamp | schematic |
| rref_short_clamp | at most 1.55 | V | 1.286 | 1.213 | 1.294 | clamp | schematic |
| rref_short_peak | at most 1.55 | V | 1.286 | 1.213 | 1.296 | clamp | schematic |
| tuning_startup | at most 35 | us | 15.6 | 26.95 | 13.64 | tune_start | schematic |
| centre_frequency_mismatch | 19.2 to 20.8 | MHz | 19.81 to 20.23 | 19.69 to 20.27 | 19.82 to 20.24 | f0, range of 10 draws | schematic |
| trim_headroom | 1 to 14 |  | 7 to 9 | 4 to 6 | 10 to 12 | f0, range of 10 draws | schematic |
<!-- end of results -->

## Plots

![Complex response at tt](response_tt.png)

![Power-up and the two tones at tt](startup_tt.png)

Both plots are drawn by doc/plots.py from the f0 and func benches at tt (`make plots`).
