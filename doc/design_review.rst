Design review
=============

The plan went through two reviews before design work, each working only from the
requirements and the plan. The change that moved the cells' output conductance
over temperature went through a third review of the plan and a fourth of the
circuits themselves. Each finding below names the failing case, how
serious it is, what was done about it and which run or row now covers it. Rows
are those of ``signoff/aureate_ladder.toml`` (our own) and of the locked limits
file. A finding whose row is still missed is also on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Regulator in dropout at ss, -40 C and 1.62 V: a pass device of W/L 200
       carries too little current at 0.27 V, so vreg cannot reach what the
       cells need and the loops have nothing to regulate.
     - serious
     - Long-channel cells need only about 1.06 V at ss_cold. The hv PMOS pass
       device is W/L 1100, which gives 0.112 V of dropout at 4 mA.
     - row ``regulator_dropout`` (ldo_dropout at ss_cold, 4 mA);
       locked ``regulator_stability`` and ``tuning_stability`` at ss_cold
   * - 2
     - Tuning integrator inputs out of range: the replica's outputs sit near
       vcm, which an hv PMOS pair on vdd cannot take at ss_cold, and an lv pair
       on vreg is dead until vreg exists.
     - serious
     - Replica output and dV are summed through rppd dividers (500 kOhm
       units) down to about 0.36 V, into an hv PMOS-input integrator on vdd
       whose wells sit on vdd.
     - locked ``startup`` and ``tuning_stability``; row ``tuning_startup``
   * - 3
     - The clamp was never exercised: with Rref open the integrator drives
       vreg down, so an open-Rref test passes without any clamp.
     - serious
     - gm_tune clamps vref at 0.225 vdd, and the regulator clamps its own
       target (1.37 to 1.50 V over corners) and has a fast comparator that
       pulls its first stage down when vreg overshoots.
     - rows ``rref_short_clamp`` and ``rref_short_peak`` (Rref shorted, every
       corner), ``regulator_clamp`` and ``regulator_clamp_high_supply``
   * - 4
     - Ripple has no margin: a per-cell net output conductance of 1% of g
       already takes the passband to 1.46 dB.
     - serious
     - Cross-coupled output inverters 6.5% wider than the diodes, equal-beta
       devices so the residual tracks over corners. The residual is +0.14% of
       g at ss_cold, +0.74% at tt and +1.75% at ff_hot, so the row is still
       missed at two corners. A tracking Q loop is the planned fix.
     - row ``unit_output_conductance`` (gm_cell, every corner); locked
       ``gain_ripple``
   * - 5
     - The model row was never budgeted: an ideal Butterworth gives 25.6 dB at
       the band edge, and losses and mismatch eat into it.
     - serious
     - Budgeted in the plan. The model is not built yet.
     - locked ``image_rejection_model`` (pending)
   * - 6
     - Unit matching of 0.5% is not reachable at short channel lengths.
     - serious
     - NMOS gate area 4.0 um2 and PMOS 5.6 um2 in the input inverters.
     - row ``unit_matching`` (200 draws at tt); locked ``image_rejection``
       with ten draws a corner
   * - 7
     - CI time: a long transient at a fine step takes over 20 minutes.
     - serious
     - func keeps its tones off until 30 us and measures two windows of 1 us.
       Its step stays at 1 ns throughout, which the whole circuit affords
       (about 33,000 points); the whole sign-off run took 293 s on 8 cores
       in a clean clone.
     - the wall time that ``.ci/run`` prints
   * - 8
     - Flipping only the Q to I coupling moves every pole into the right
       half-plane instead of to -20 MHz.
     - minor
     - The planted fault exchanges I and Q at both cross-coupling cells.
     - fault ``iq_swap`` on ``centre_frequency``
   * - 9
     - Code 8 sits 1.3% above nominal, which biases the untrimmed figure.
     - minor
     - Stated with the untrimmed figure.
     - f0 bench
   * - 10
     - A feedback fraction of 0.35 leaves 47 mV of input range at ss_cold.
     - minor
     - alpha = 0.3 from ten equal rppd units.
     - locked ``regulator_stability`` at ss_cold
   * - 11
     - Node capacitances differ, because the nodes carry different cells and
       the ADC load does not follow the capacitor corner.
     - minor
     - Node pads sized from each node's own cells.
     - locked ``gain_ripple`` at ss_cold and ff_hot
   * - 12
     - 100 kOhm of rhigh puts the input high-pass corner near 1.3 MHz at
       ff_hot.
     - minor
     - 150 kOhm (rhigh, 0.5 x 55 um).
     - locked ``gain_ripple``
   * - 13
     - The noise estimate ignored the output inverters and the sources.
     - minor
     - Budget of 150 uV.
     - locked ``output_noise``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With vreg = 0, vcm and the replica are dead, and a dV tapped from
       vreg is zero too, so the integrator sees only its own offset and can
       hold vref at its low rail.
     - serious
     - dV is a current from a vdd-referred bias through 2 x 5 kOhm centred on
       vcm, so the integrator sees -31 to -49 mV and drives vref up while
       vreg is still 0.
     - row ``tuning_startup``, with 3 mV of integrator offset of each sign
       applied from the bench
   * - 2
     - The clamp limits only the regulator's target, so vreg can follow vdd
       past the lv limit while the loop recovers during a ramp or a dip.
     - serious
     - Fast comparator in the regulator acting on its first stage, a clamp
       level made flat over temperature, a soft start of the clamp reference
       and 5 nF of decoupling. The worst peak is 1.506 V in the sign-off run of 9eff8c5 (ss, -40 C, 1.98 V,
       vref stuck high).
     - rows ``regulator_clamp`` and ``regulator_clamp_high_supply``
   * - 3
     - The offset of the summing integrator, referred to dV through the
       dividers, is about three times the budget, and the replica's own offset
       adds to it.
     - serious
     - Integrator pair of 600 um2 a side (0.30 mV sigma). The replica's own
       input offset (1.8 mV sigma) now dominates, about 1.8% of g for the
       whole loop. The trim range still has four or more codes left at every
       corner.
     - rows ``centre_frequency_mismatch`` and ``trim_headroom`` (ten draws a
       corner)
   * - 4
     - No row checks the span of the trim array, so an 8 LSB capacitor built
       as 4 LSB ships.
     - serious
     - Rows on both ends of the span and on every step of the array. The
       model, which must also see such a fault, is not built yet.
     - rows ``trim_span_low``, ``trim_span_high``, ``trim_step_min`` and
       ``trim_step_max``; fault ``trim_msb_half``

Output conductance over corners
-------------------------------

The first cut's residual output conductance ran from +0.14% of g (ss_cold)
to +1.75% (ff_hot), so the plan moved the n-well of every cell's two
cancelling PMOS onto a net vq. This review saw the plan, and its findings are
numbered on from the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - A DC loop that servoes vq on a replica cannot hold the residual to
       0.1% of g, because the replica's input offset over its output swing
       is as large as the spread it removes.
     - serious
     - vq is set open loop by q_bias. The cancelling inverters are 11.5%
       wider than the diodes (-2.6% of g at tt with the wells on vreg), and
       q_bias lifts the wells by a drop that follows the lv PMOS threshold
       (94 mV at tt, 102 mV at ss_cold, 69 mV at ff_hot). Cancelling
       inverters at another length were tried first and rejected (see the
       failure notes).
     - row ``unit_output_conductance`` (gm_cell with q_bias, every corner);
       ``make crossings``
   * - 15
     - vq referred to vreg exceeds the lv limit once vreg sits at its clamp.
     - serious
     - The current into vq flows one way only, a limiter referred to a
       beta-multiplier level shunts it near 1.45 V absolute, and 2 pF from
       vq to vreg keeps vq from lagging a rising vreg.
     - rows ``well_bias_peak``, ``well_bias_peak_high_supply``,
       ``well_bias_floor`` and ``well_bias_startup`` (vq_range and q_start at
       -40 and 125 C)
   * - 16
     - The mismatch of the residual itself was left out of the budget.
     - serious
     - The common-mode NMOS grew from 1.5/1.6 to 2.25/2.4 um. The 200-draw
       unit run gives 0.355% of g a unit, 0.145% on node 2.
     - row ``unit_output_conductance_matching``; rows
       ``gain_ripple_mismatch`` and ``image_rejection_band_edge`` (ten draws
       a corner)
   * - 17
     - A replica without vq puts a corner-dependent g error into the loop.
     - minor
     - The replica's wells are on vq like every cell's.
     - rows ``tuning_g_error``, ``centre_frequency_mismatch`` and
       ``trim_headroom``
   * - 18
     - The sensitivity of a closed loop left out the replica's own residual.
     - minor
     - Moot, with the closed loop dropped.
     - none

The well-bias sweep of the new cell (well_sweep, sign-off run of 522109a)
gives the residual in % of g against the drop of vq above vreg, with vreg set
for g at each corner. Near the working point it moves by 0.029% of g per mV at
tt, 0.034% at ss_cold and 0.024% at ff_hot, so +-0.25% of g is +-7 to 10 mV of
drop.

.. list-table::
   :header-rows: 1

   * - Corner (vreg)
     - 0 mV
     - 25 mV
     - 50 mV
     - 75 mV
     - 100 mV
     - 125 mV
     - 150 mV
   * - tt (1.016 V)
     - -2.62
     - -1.85
     - -1.10
     - -0.37
     - +0.36
     - +1.07
     - +1.76
   * - ss_cold (1.068 V)
     - -3.47
     - -2.57
     - -1.69
     - -0.82
     - +0.03
     - +0.86
     - +1.67
   * - ff_hot (0.997 V)
     - -1.46
     - -0.82
     - -0.19
     - +0.43
     - +1.03
     - +1.63
     - +2.22

Review of the well bias and the tuning bias
-------------------------------------------

The circuits of the change (q_bias, the new nauta_gm, gm_tune on a
weak-inversion beta multiplier with a 32 mV dV, and an input cell of 1.5g
instead of 2g) went to one reviewer with the specification alone. The
reviewer worked by hand and with small decks of its own, with an ideal
regulator in place of the ldo.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The residual goes negative at 125 C outside the listed corners: the
       drop falls with temperature while the need does not. -0.08% at tt,
       125 C and -0.33 to -0.54% at ss, 125 C. The limiter also leaks 40 to
       88 nA at normal vreg there, and the output mirror left saturation at
       1.62 V.
     - serious
     - The output mirror was widened (16/4 um) so that it keeps its copy at
       1.62 V, which takes ss_cold at 125 C from -0.62 to -0.42% (-0.47%
       once the limiter was widened for a supply dip at ss, -40 C). A second
       generator with a larger process gain and a flat subtracted level was
       tried and did not fit under vreg at ff, -40 C (failure notes). The
       grid misses stand in ``signoff/pending``.
     - ``make crossings``; the key ``crossings`` in ``signoff/pending``
   * - 2
     - With dV at 27 to 39 mV the loop's g error from the replica's and the
       integrator's offsets is 4.6% (sigma) at tt, 5.6% at -40 C, worst draw
       +18.7%, against about 1.5% with 100 mV. A trim set once drifts by 1.1%
       (sigma) over temperature.
     - serious
     - dV doubled to 49 to 78 mV over corners and crossings. The replica's
       cross-coupled NMOS keep at least 71.8 mV of saturation margin, and the
       integrator's Miller capacitor grew with it (4.6 pF), which keeps the
       crossover at 105 to 260 kHz (87 kHz at ss, 125 C, 1.62 V). The g error
       from the replica's 1.8 mV of offset is about 3% (sigma), and the
       untrimmed centre spreads over codes 5 to 11 in ten draws a corner
       (f0 with mismatch, against 4 to 12 with the small dV). A replica whose outputs do not swing
       (Rref at a virtual ground) would remove the trade and is left for a
       later change.
     - rows ``replica_saturation_margin``, ``tuning_g_error``,
       ``centre_frequency_mismatch`` and ``trim_headroom``
   * - 3
     - The vref clamp at 0.225 vdd stops the loop at ss, 125 C and 1.62 V:
       vreg 1.15 V where 1.205 V is needed, g 9% low.
     - serious
     - clamp_ref is 0.27 vdd, so the loop can ask for 1.46 V at 1.62 V. The
       regulator's own clamp holds vreg below 1.55 V at high supply.
     - rows ``rref_short_clamp`` and ``rref_short_peak``; f0 at ss_cold and
       125 C (``make crossings``)
   * - 4
     - With vreg at the regulator's clamp the limiter pulls vq below vreg,
       down to -121 mV at ff, 125 C, which forward-biases the wells a little.
     - minor
     - Accepted. A well 0.2 V below its sources is far from conduction, and
       it happens only with vreg near its clamp (Rref shorted, or an
       overshoot at power-up).
     - row ``well_bias_floor`` (at least -0.2 V)

Butterworth edge
----------------

doc/edge.py computes the ideal ladder's ripple and band-edge image rejection
against its edge, over the worst trim residual of the first cut (1.35%, every
capacitor scaled together) and a residual output conductance of +0.19% of g
a unit (gm_cell at tt) with a spread of 0.25% either way, the centre taken
out of the terminations of nodes 1 and 3:

.. list-table::
   :header-rows: 1

   * - Edge (MHz)
     - Ripple at the centre (dB)
     - Band edge at the centre (dB)
     - Ripple, 0.19 +- 0.25% (dB)
     - Band edge, 0.19 +- 0.25% (dB)
   * - 9.80
     - 1.45
     - 25.53
     - 1.51
     - 25.34
   * - 9.85
     - 1.41
     - 25.47
     - 1.47
     - 25.28
   * - 9.90
     - 1.38
     - 25.41
     - 1.44
     - 25.22
   * - 9.95
     - 1.34
     - 25.35
     - 1.40
     - 25.16
   * - 10.00
     - 1.31
     - 25.28
     - 1.37
     - 25.09

The edge stays at 10 MHz. A 9.8 MHz edge buys 0.25 dB at the band edge but
takes the worst ripple past the 1.5 dB that every corner must meet with
mismatch, while the transistor filter already reads 25.38 to 25.66 dB at the
band edge with ten mismatch draws a corner (image_rejection_band_edge,
sign-off run of 98ad6df).

Drawn pole pair
---------------

The pole pair is drawn by ``layout/pole_pair.py`` and judged by
``signoff/pole_pair.toml`` (DRC, LVS, extraction and the pole row), and the
filter benches of the sign-off run simulate its extracted netlist in all three
ladder nodes. The table compares three sign-off runs, each ``bash .ci/run`` on
a clean clone: the last before the layout (98ad6df, schematic with estimated
wire loads of 10 fF a node and 2 to 16 fF a bit net), the first on the
extracted pole pair (245c613, bit lines across the array in a shielded
channel, fixed part 11.4 um) and the present one (2e14857, each column's
switches under it, each bit's unit sized for its own wiring, fixed part
11.66 um). The attempts between them are in doc/failures.rst.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt: 98ad6df / 245c613 / 2e14857
     - ss_cold: 98ad6df / 245c613 / 2e14857
     - ff_hot: 98ad6df / 245c613 / 2e14857
   * - Image rejection at -20 MHz, worst of 10 draws (dB)
     - 36.00 / 35.96 / 36.13
     - 35.64 / 35.71 / 35.87
     - 36.32 / 36.20 / 36.14
   * - Band edge, worst of 10 draws (dB)
     - 25.54 / 25.46 / 25.70
     - 25.38 / 25.43 / 25.58
     - 25.66 / 25.70 / 25.59
   * - Centre frequency after trim (MHz)
     - 19.82 / 19.90 / 19.90
     - 19.77 / 20.01 / 19.86
     - 20.01 / 20.10 / 19.97
   * - Centre frequency at code 8 (MHz)
     - 19.82 / 19.90 / 19.90
     - 18.64 / 18.80 / 18.78
     - 21.06 / 21.05 / 21.06
   * - Gain ripple, nominal (dB)
     - 1.20 / 1.10 / 1.11
     - 1.28 / 1.03 / 1.18
     - 1.30 / 1.33 / 1.27
   * - Gain ripple, worst of 10 draws (dB)
     - 1.27 / 1.27 / 1.23
     - 1.34 / 1.11 / 1.30
     - 1.41 / 1.35 / 1.44
   * - Trim codes over 10 draws
     - 7 to 9 / 6 to 9 / 6 to 9
     - 5 to 7 / 4 to 7 / 4 to 7
     - 9 to 11 / 9 to 11 / 8 to 11
   * - Trim steps (trim_span, LSB)
     - 1.00 to 1.03 / 0.78 to 1.42 / 1.00 to 1.00
     - 1.10 to 1.13 / 0.86 to 1.56 / 1.10 to 1.10
     - 0.90 to 0.93 / 0.70 to 1.27 / 0.90 to 0.90

The trim steps under 245c613 are those of the schematic array with that
drawing's bit-net wiring added (the bench trim_span_drawn, added in 8c839b5
and run with signoff sim at each corner); at 98ad6df trim_span held the
estimated loads, and at 2e14857 it holds the extracted wiring
(benches/bit_wiring.inc).

Image rejection and the band edge move by 0.25 dB at most between the three
runs, within the spread of the draws, and IM3 and noise by less than 0.2 dB
and 1 uV (-48.2 / -47.2 / -38.8 dBc and 145.7 / 148.4 / 142.7 uV at 2e14857).
The centre frequency at code 8 stays within 0.16 MHz of the schematic's, which
the fixed part was sized for. In 245c613 the trimmed centre frequency and the
ripple moved more, because the drawn bit-net wiring made the trim steps uneven,
so the nearest code landed in another place on the response. With every bit's
step within 0.2% of the others at 2e14857 the trimmed centre frequency is
within 0.14 MHz of 20 MHz at every corner. The worst ripple over ten draws at
ff_hot, 1.44 dB against a limit of 1.5 dB, is the largest of the three
runs; which draw and code set it was not traced.

The wiring on the I and Q top-plate nets differs by 8.3 fF in all (199 fF for
I against 207 fF for Q, pole pair's extraction at 2e14857; 206 against 216 fF
at 245c613), about 0.3% of a node's capacitance. Its source in the routing was
not traced, and the common centroid cannot cancel it, because it is wiring and
not a gradient. The image rejection above already includes it.

Model of the drawn filter
-------------------------

The specification's band row (image rejection over -10 to -30 MHz at the
first percentile of 200 mismatch draws) is judged on a nodal model of the
ladder (``aureate/model.py``), fed at each corner by the model bench's own
block runs: the unit cell biased as in the filter (y-parameters, noise, cubic
terms, and its slopes against vreg and the well drop), 100 unit cells, 40 trim
arrays and 40 pads with the kit's mismatch models, the trim array with its
drawn bit-net wiring at all 16 codes, one extracted pole pair for its node
wiring, 30 copies of gm_tune, ldo and q_bias with mismatch for the shared
errors, and the transistor filter's AC at its nearest code. A review of the
drawn filter (clean clone of e93e898) before the model was built found what
such a model must hold.

The transistor draws of the f0 bench move the centre at code 8 by 2.65, 3.28
and 2.19% (sigma) at tt, ss_cold and ff_hot, far more than 26 cells of 0.4%
each can. The cause is the tuning loop: the replica's offset over its dV sets
a g error that every cell shares and that the trim then absorbs, so each draw
lands on its own trim residual. The model bench measures it directly as the
sigma of vreg over its 30 loop copies times the cells' dg/dvreg, and gets
2.62, 3.21 and 2.25% (shared_g_sigma_pct, model bench in the sign-off run of
cc1f1ca). q_bias's drop varies by 1.26, 1.83 and 0.58 mV (sigma)
over the same copies, against 1.2 mV at tt and 1.5 to 1.9 mV at ss in the
review's 40 draws, which moves every cell's output conductance together by
0.036, 0.061 and 0.014% of g. Both are drawn once a draw and applied to every
cell. Without them the model's first percentile over 1,000 draws reads 0.31
to 0.38 dB higher and every draw takes one code (doc/model_records.md, ``make
model-records``), so a model of per-unit errors alone would meet its row for
the wrong reason.

The review also found the model's weak point. With the cells' input
capacitance, the series resistance of the arrays and pads and about 0.15 ns
of excess delay a cell, a nodal model followed the transistors' +f response
within 0.1 dB, so agreement within 2 dB at -20 MHz was never in doubt. The
band edge and the tail were. Our first model missed the drawn pole pair's own
wiring and read the band edge 0.3 dB low (see the failure notes). The project
row model_edge_error now holds the band-edge figure of the model within 0.5
dB of the transistors' at the same code at every corner.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, sign-off runs of cc1f1ca and b1aafab on clean clones, identical)
     - tt
     - ss_cold
     - ff_hot
   * - Nearest code, transistors
     - 8
     - 6
     - 10
   * - Image rejection at -20 MHz, transistors / model (dB)
     - 36.40 / 36.50
     - 36.26 / 36.34
     - 36.49 / 36.53
   * - Band edge, transistors / model (dB)
     - 25.98 / 26.03
     - 25.97 / 25.97
     - 25.93 / 25.98
   * - Centre frequency at code 8, transistors / model (MHz)
     - 19.89 / 19.85
     - 18.78 / 18.74
     - 21.06 / 20.89
   * - First percentile of the band figure, 200 draws (dB)
     - 25.56
     - 25.38
     - 25.61
   * - Band-edge sigma, model 200 draws / transistors 10 draws (dB)
     - 0.173 / 0.105
     - 0.206 / 0.140
     - 0.149 / 0.193
   * - Ripple at the 99th percentile, model (dB)
     - 1.32
     - 1.38
     - 1.36
   * - Codes over 200 draws
     - 5 to 10
     - 3 to 9
     - 7 to 12
   * - IM3 at the nearest code, transistors / model (dBc)
     - -48.2 / -52.7
     - -47.2 / -45.2
     - -38.8 / -41.7
   * - Output noise 10 to 30 MHz, model at the corner's temperature (uV)
     - 121
     - 106
     - 143

The transistors' band-edge sigma is that of the irr bench's ten draws in the
same run, equal to the review's run of e93e898. At tt and ss_cold the model's sigma
over 200 draws is 1.5 to 1.65 times that, more than the sampling error of ten
draws (about 24% at one sigma) explains, and at ff_hot it is 0.77 times. We
did not trace the difference. At tt and ss_cold it leaves the model's first
percentile on the low side of what the transistors would give. The model's IM3 comes from one cubic term on each cell's input
and one on its output, fitted to DC sweeps, and misses the transistors by 2 to
4.5 dB of either sign. It is quoted, and the im3 rows stay on the transistors.
The model's noise leaves out the tuning loop, the regulator and q_bias. At
ff_hot, the one corner where the model bench runs at 125 C like the
output_noise row, it gives 142.7 uV against the transistors' 142.7 uV (noise
bench, clean-clone run of 2e14857); at tt and ss_cold it is taken at 27 and
-40 C and cannot be set beside that row.

The review's last point was the drift of a trim set once. With the code
chosen at 27 C and held, f0 stays within 1.82, 2.19 and 0.79% of 20 MHz from
-40 to 125 C at tt, ss_cold and ff_hot (doc/drift.md, ``make drift`` on commit
4c2dbfc), which the datasheet gives as the trim's only cost over temperature.

Centre of the output conductance
--------------------------------

The window of ``unit_output_conductance`` moved from 0 to +0.5% of g to
-0.75 to -0.25%. The drawn filter has loss at 20 MHz from its arrays' series
resistance and switches, and a slightly negative residual gives it back. With
q_bias's drop cut from 94 to 54 mV at tt (-0.97, -1.38 and -0.45% of g at tt,
ss_cold and ff_hot, extracted pole pair at the nearest code, nominal devices,
scratch copy of e93e898), the band edge rose from 25.98, 25.97 and 25.93 dB to
26.65, 26.83 and 26.64 dB, image rejection at -20 MHz from 36.40, 36.26 and
36.49 dB to 36.96, 36.95 and 37.01 dB, and ripple fell from 1.11, 1.18 and
1.27 dB to 0.99, 0.73 and 1.13 dB. IM3 at ff_hot went from -38.8 to -37.9 dBc
and noise at 125 C from 146 to 152 uV at tt. With ten draws a corner the worst
band edge rose from 25.70, 25.58 and 25.59 dB to 26.50, 26.61 and 26.24 dB.
The model shows the same trend down to about -2.6%, where IM3 becomes the
limit. -0.5% buys most of the band edge and ripple for about 0.6 dB of IM3.

The terminations of nodes 1 and 3 were sized for the old centre (gscale 0.990
and 0.992, short by the residual of the node's other cells). With the wells
held at the drop that gives -0.5% at each corner (a fixed source in place of
q_bias, extracted pole pair, tt, irr and ripple benches), we tried three
settings:

.. list-table::
   :header-rows: 1

   * - gscale (node 1, node 3)
     - Image rejection at -20 MHz
     - Band edge
     - Ripple
     - IM3 at ff_hot
   * - 0.990, 0.992 (kept)
     - 36.90 dB
     - 26.66 dB
     - 1.11 dB
     - -38.0 dBc
   * - 1.009, 1.006
     - 36.77 dB
     - 26.47 dB
     -
     -
   * - 1.0275, 1.02 (cancel the new residual)
     - 36.65 dB
     - 26.28 dB
     -
     -
   * - 0.975, 0.98
     - 37.01 dB
     - 26.83 dB
     - 1.05 dB
     - -37.8 dBc

Terminations that cancel the new residual give the loss back to the nodes
and lose 0.38 dB of band edge, so they stay where they were. Weaker ones gain
a little more but take IM3 towards the -37 dBc that the centre's budget
leaves. The node pads stay too, because the cells' output capacitance moves by
0.06 fF a unit between drops of 94 and 72 mV (cell_cap at tt, 85.36 against
85.42 fF), under 0.1% of a unit's own.

With the second well-bias generator and the cells at -0.5% of g (sign-off
run of 4c2dbfc on a clean clone), the model's first percentile of the band
figure is 26.15, 25.81 and 26.19 dB at tt, ss_cold and ff_hot, its band-edge
error 0.070, 0.069 and 0.052 dB, and q_bias's drop varies by 0.76, 0.81 and
0.76 mV (sigma) over the 30 loop copies. The transistors' worst band edge over
ten draws is 26.22, 25.86 and 26.23 dB, their worst ripple 1.17, 1.29 and
1.29 dB, and IM3 at ff_hot -37.94 dBc on nominal devices and -37.87 dBc at
worst over three draws.

Review of the second well-bias generator
----------------------------------------

The new q_bias (threshold currents less a pnp Vbe current, all from vdd, a
knee level and a shunt into vreg), the new centre and the regulator and
tuning changes went to one reviewer with the specification and the change
alone. The reviewer worked with small decks of its own on the schematic, on a
copy of q_bias taken before the knee level was rebuilt. Findings 1 to 3 and 8
were found on that copy and rerun on the final circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The limiter does nothing until the slow PTAT loop of the old knee
       level starts (about 25 us), so with vreg held at the regulator's clamp
       vq stayed at 1.581 V for 20 us (ss, -40 C, 1.98 V) and reached 1.623 V
       with bcs passives.
     - serious
     - The knee level is now a bandgap loop with its own start-up, which
       settles with the rest (q_start 10.2 to 10.9 us). vq_range peaks at
       1.507 V at ss_cold and 1.98 V, and at 1.537 V at ss, -40 C, 1.62 V,
       bcs (make crossings).
     - rows ``well_bias_peak`` and ``well_bias_peak_high_supply``;
       ``make crossings``
   * - 2
     - With vreg held just under the knee the limiter switched on and off:
       28.6 mV of vq ripple at tt, 1.62 V and 49.8 mV at ss, -40 C, 1.98 V.
     - medium
     - A 0.1 pF Miller capacitor across the limiter's inverter. With vreg
       at the clamp, vq holds steady (no ripple from 120 to 200 us) at tt,
       ss_cold, ff_hot, ss_hot, ff_cold, sf_cold and fs_hot at 1.62 and
       1.98 V, 1.397 to 1.504 V (the reviewer's stuck_long deck on the final
       circuit).
     - none in CI; the fault needs vreg at its clamp, where every cell's g is
       already wrong
   * - 3
     - q_start settled in 17.96 us at tt, 125 C and 25.3 us at ss, 125 C,
       because the old knee level started slowly and the limiter pulled vq
       onto vreg meanwhile.
     - serious
     - As finding 1. q_start is 10.2 to 10.9 us at every corner at -40 and
       125 C and at the ten crossings.
     - row ``well_bias_startup``
   * - 4
     - The residual leaves its window where the resistor corner opposes the
       transistors: -0.835% of g at ff, -40 C, 1.62 V, wcs, -0.78% at
       1.98 V, and -0.18% at ss, -40 C, 1.98 V, bcs. The V/R currents move
       their Vsg and Vgs through their own level, so the rppd ratio does not
       cancel the resistor corner (drop 52.7 against 56.6 mV).
     - medium
     - Not fixed. The spread over corners and resistor corners (0.65% of g)
       is wider than the window, so the sensitivity itself must come down,
       for example with the NMOS reference nearer weak inversion and the fit
       redone. Listed in ``signoff/pending``.
     - the key ``crossings`` in ``signoff/pending``
   * - 5
     - q_bias's saturation margin is 42 mV on xmnc at ss, -40 C, 1.62 V, bcs
       and 45 mV on xmbe at ff, 125 C, wcs.
     - minor
     - Not fixed. The drop is not affected there. Listed in
       ``signoff/pending`` with the crossings' figures (42.3 and 45.3 mV).
     - row ``well_bias_saturation_margin`` at the locked corners;
       ``make crossings``
   * - 6
     - The regulator's margin is 53 mV on xmct at ss, 125 C, 1.62 V with bcs
       passives (114 mV with wcs).
     - medium
     - Not fixed, listed in ``signoff/pending``.
     - none; that combination is not among the crossings
   * - 7
     - The tuning crossover reaches 309.6 to 312.6 kHz at ff, 1.98 V, bcs
       between 0 and 85 C, while it is 102.9 kHz at ss, 125 C, 1.62 V. The
       spread (3.04 to 1) is wider than the window.
     - medium
     - Not fixed. The loop's spread must shrink (a tail current that
       follows the cells' dg/dvreg was tried, see the failure notes). Listed
       in ``signoff/pending``.
     - row ``tuning_crossover`` at the corners' own temperatures
   * - 8
     - lv devices near or over their rating at 1.98 V: the kick xsbk had
       1.629 V gate to drain at ff, 125 C, the level's Iref source 1.84 V
       drain to source, xmnm 1.61 V and xspk and xsnk 1.45 V.
     - medium
     - The three kicks are hv NMOS, the Iref source has an hv cascode, and
       xmpm and xmnm each have 100 kOhm in series with their drains. The
       largest lv figures left are 1.25 V gate to source (xmbr, ss, -40 C)
       and 1.39 V drain to source (xmnm, ff, 125 C), from the reviewer's
       operating-point dump at 1.98 V on the final circuit.
     - none in CI
   * - 9
     - gm_cell and q_bias_op load q_bias with one cell's wells, while 52
       units leak 31 nA at 125 C, which takes 0.93 mV off the drop (+0.03%
       of g).
     - minor
     - Accepted, 0.03% of g against a 0.25% half-window.
     - none
   * - 10
     - The drop's sigma was 0.965 mV over 200 draws at ss_cold, so the
       30-draw row could flip with the seed.
     - minor
     - The PMOS loop's mirror is three times larger in each dimension and
       the NMOS loop's mirror twice, which gives 0.745, 0.781 and 0.773 mV at
       tt, ss_cold and ff_hot over the row's 30 draws.
     - row ``well_bias_drop_mismatch``
   * - 11
     - IM3 at ff, 125 C, 1.62 V, wcs is -37.2 dBc at code 6, below the
       -38 dBc quoted for the centre's cost.
     - minor
     - Accepted against the -35 dBc row. The three ff_hot draws give -38.02
       to -37.92 dBc (im3 with mismatch).
     - rows ``im3`` and ``im3_mismatch``

The reviewer also found the residual within -0.45 to -0.60% of g at 0 and
85 C (tt, ss, ff, sf, fs), the drop within 2.3 mV from 1.62 to 1.98 V, every
loop starting over slow ramps and late vreg in 20 draws, and the noise of vq
negligible (9.5 to 12 uV rms from 10 to 30 MHz, common to every cell).
