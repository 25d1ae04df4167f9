# aureate-ladder datasheet

aureate-ladder is a complex third-order Butterworth band-pass filter for the 20 MHz low IF of a 5 GHz OFDM receiver, on IHP SG13G2. It passes 10 to 30 MHz and rejects the image band at -10 to -30 MHz. The figures below come from the sign-off run of the schematic (no layout yet), named per row by its bench.

## Operation

A complex input at +f has Q 90 deg behind I. The filter passes such a signal in 10 to 30 MHz and attenuates the same signal at -f, its image. The gain from each differential input pin pair (through the mixer's 500 Ohm a pin) to the matching output pair is about -1.5 dB at 20 MHz, of which 1.3 dB is the divider formed by the 2 pF input coupling capacitors and the input cells' gates.

Every integrator is a Nauta inverter transconductor on 1.2 V sg13_lv devices. Their g follows the supply vreg, which a constant-gm loop sets so that one g equals 1/Rref (200 uS with 5.0 kOhm). The capacitor spread that the loop cannot see is removed by the static 4-bit trim at the pins, which moves every node capacitance by one LSB of 2.67% of nominal a code. Code 0 is -20% and code 15 is +20% of nominal, and code 8 is 1.3% above it. Trim is set once, for example at test, to the code whose centre frequency is nearest 20 MHz.

| Parameter | Value |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Reference resistor | 5.0 kOhm between rref_p and rref_n, off chip |
| Source | 500 Ohm a pin (mixer) |
| Load | 2 pF a pin (ADC) |
| Trim | 4 bits, static, 1.2 V CMOS levels; one LSB is 2.67% of node capacitance |
| Output common mode | about 0.45 V |
| Regulated cell supply vreg | 1.01 V (tt) to 1.06 V (ss, -40 C), clamped below 1.55 V |
| Start-up | vreg within 1% of its final value 15 to 22 us after the start of a 10 us supply ramp |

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
| Row | Limit | Unit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| function_typical | at least 30 | dB |  | 36.12 |  | func | schematic |
| function | at least 30 | dB |  | 36.12 |  | func | schematic |
| startup | at most 50 | us |  | 21.77 |  | func | schematic |
<!-- end of results -->

## Plots

![Complex response at tt](response_tt.png)

![Power-up and the two tones at tt](startup_tt.png)

Both plots are drawn by doc/plots.py from the f0 and func benches at tt (`make plots`).
