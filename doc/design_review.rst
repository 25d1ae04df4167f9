Design review
=============

The plan went through two reviews before design work, each working only from the
requirements and the plan. Each finding below names the failing case, how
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
