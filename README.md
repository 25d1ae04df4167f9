# aureate-ladder

aureate-ladder is a complex gm-C band-pass filter on IHP SG13G2 for the 20 MHz low IF of a 5 GHz OFDM receiver. It passes the wanted channel from 10 to 30 MHz and rejects its image at -20 MHz. The filter is a third-order Butterworth low-pass ladder shifted to 20 MHz by transconductors cross-coupled between the I and Q paths. Every integrator is a Nauta inverter transconductor on 1.2 V sg13_lv devices, and the filter is tuned by moving the supply of those inverters: a constant-gm loop forces a replica cell to the inverse of an off-chip 5.0 kOhm resistor and sets the regulator that makes that supply. A static 4-bit capacitor trim at the pins removes the capacitor spread that the loop cannot see.

```
 in_ip/in_in ──┤2p├─┐     ┌──────────── ladder (I and Q paths) ─────────────┐
 in_qp/in_qn ──┤2p├─┼───► │ gm_in ─► node 1 ◄─► node 2 ◄─► node 3 ──────────┼──► out_ip/in, out_qp/qn
                    │     │ each node is a pole_pair: I and Q trim_cap      │     (ADC, 2 pF a pin)
 trim3..trim0 ──────┼───► │ arrays and two 2g cross-coupling cells          │
                    │     └───────────────────────▲─────────────────────────┘
                 vcm│                             │ vreg (1.01 to 1.06 V)
 rref_p ─┐   ┌──────┴─────────┐  vref  ┌──────────┴────────────┐
  5.0 k  ├──►│ gm_tune        ├───────►│ ldo: Miller error amp │◄── vdd 1.62 to 1.98 V
 rref_n ─┘   │ replica + int. │        │ hv PMOS pass, clamp   │
             └────────────────┘        └───────────────────────┘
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

RESULTS_TABLE

## Running it

Two commands do everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make results` | installs what the benches need, runs the filter's benches at the typical corner and prints one line of figures for each |
| `make test` | installs what the tests need and runs the tests of the measurement code |

`make signoff` runs the whole sign-off (`signoff run signoff/aureate_ladder.toml`), which `.ci/run` also does after the tests, followed by the pending list and the wall time.

The project needs the `signoff` command, which is installed on the project's machines, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows of the specification are missed or not built, they stand in `signoff/pending` with their reasons and the run ends `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file: nauta_gm, trim_cap, pole_pair, ladder, gm_tune, ldo and the top aureate_ladder |
| benches/ | ngspice decks, one for each bench name of the sign-off |
| aureate/ | the measurement code (image rejection, centre frequency, ripple, IM3, transient function) that the benches' post steps call |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, their inputs (cases/) and the planted faults (faults/) |
| doc/ | the design review, the design failures met, and the datasheet |
