Design failures
===============

Each entry is a failure met while designing, with its cause and its fix.

Unit transconductor
-------------------

**IM3 of -31.7 dBc on the first cell.** The first input inverters (NMOS
4.5/1.5 um, PMOS 3.3/1.0 um) had a trip point of 0.37 V, which left the NMOS
near weak inversion, where the square-law cancellation of the Nauta inverter
does not hold. We moved to equal-beta devices (NMOS 2.5/1.6 um, PMOS 5.6/1.0
um). The trip point is now near vreg/2, and the cell's own IM3 for 100 mV
tones went from -52 to -68 dBc at tt.

**Net output conductance does not track temperature.** With the first sizes
the residual ran from +0.3% of g at ss, -40 C to +2.5% at ff, 125 C. Equal
beta narrowed the spread to 1.6% of g (+0.14, +0.74 and +1.75% at ss_cold, tt
and ff_hot), but no fixed width ratio of the cross-coupled inverters fits it
into the 0 to 0.5% window. The cancelling PMOS now sit in a well on vq, which
q_bias lifts above vreg (below).

**Cancelling inverters at another length.** Before the well bias we tried
shorter cancelling devices, refitted for +0.25% at tt. A 1.45 um NMOS cancels
the temperature slope at tt, and 1.4/0.85 um was the best pair we found:
+0.61% (ss, -40 C), +0.67% (tt, -40 C), +0.08% (tt, 125 C), +0.47%
(ff, 125 C) and -0.22% (ss, 125 C). It does not follow process and adds
curvature, and 50 nm of length moves the residual by 0.2% of g. Rejected in
favour of the well bias.

**A well drop that mixed resistor types.** A first q_bias shaped its
temperature slope with rhigh against rppd, so the drop moved with the passive
corner (30 mV at ss_cold against 36 mV at ff, -40 C). Both resistors are now
rppd of one width, and the corners cancel in their ratio.

**Mirror copy that ignored process.** With its lv NMOS output at another drain
voltage than its diode, the q_bias mirror made the drop follow the reference
1.09:1 from ss to ff instead of 1.25:1. A cascode gated from the reference's
own node holds the drain. An hv cascode tried first forced the mirror into
triode and the drop to 1 mV.

**Limiter that clipped the hot corner.** A limiter level from a 60 um rppd
took current at 125 C and cut the drop by 4 mV. The level resistor is now
200 um long, which puts the limiter near 1.45 V.

**A generator with more process gain.** The drop that puts the residual at
+0.25% spreads from 80 to 107 mV between ff and ss at -40 C and from 68 to
118 mV at 125 C, while q_bias's drop spreads 17 and 26 mV. We tried a second
generator that subtracts a flat level from a larger share of a
strong-inversion PMOS threshold, with a PTAT part for the slope. Its reference
and follower did not fit under vreg at ff, -40 C (0.88 V), so the drop
followed vreg. Fingering the reference PMOS changed nothing useful. What was
kept is a wider output mirror, which holds its copy at 1.62 V (ss_cold at
125 C from -0.62 to -0.42%). The residual at 125 C stays below zero at tt and
ss (see ``signoff/pending``).

**vq over 1.55 V after a supply dip.** At ss, -40 C with bcs passives and
vref stuck high, the regulator overshoots to 1.542 V after the dip, and vq
followed it to 1.552 V, because a 2/1 um limiter could not sink the output
current there. A 3/1 um limiter holds it at 1.542 V (vq_range at that
crossing). A 4/1 um one held 1.533 V but its leakage took the residual at
ss, 125 C, 1.62 V from -0.42 to -0.53% of g, against -0.47% with 3/1 um.

**Bench read vq from an AC analysis.** gm_cell first read vq - vreg after an
AC run, got 0 and quit. It now takes the drop from an operating point.

**Common-mode copy of an old diode.** gm_cell, gm_match and gm_tune derive
the input common mode from a copy of the cell's diode inverter. After the
diode grew, a stale copy read the residual at +0.09% instead of +0.25% at tt.
Every copy now has the cell's 2.25/2.4 um NMOS.

**IM3 at ff_hot once the losses were gone.** Centring the residual took
about 1.4 dB of excess loss out of the passband, and IM3 at ff_hot went from
-35.9 to -33.6 dBc (im3 bench, terminations retuned). Longer input NMOS
(2.5/2.8 um, more overdrive) bought only 1 to 1.5 dB and raised vreg to
1.13 V at tt, 1.18 V at ff_hot and 1.40 V at ss, 125 C, so it was not kept.
The input cell is now 1.5g instead of 2g: the passband gain falls by 2.5 dB,
the swing at every node with it, and IM3 at ff_hot is -38.6 dBc.

**Trim code shifted by the larger common-mode devices.** The new cell adds
28 fF of differential output capacitance a unit (cell_cap runs at tt: 57.7
against 85.3 fF), which moved the untrimmed centre to 18.5 MHz at tt and left
the nodes unequal (node 1 carries 11 unit outputs, node 2 six). The trim
array's fixed part and both node pads were resized from the measured
capacitance, and code 8 is back at 19.65 MHz at tt.

Ladder and trim array
---------------------

**Passband peaking and a narrow band from excess phase.** Each cell lags by
about 0.15 ns (1.1 deg at 21 MHz). In the complex filter this acts as Q
enhancement: the -3 dB band shrank from 20 to 19.0 MHz and the ripple at the
nearest code reached 1.56 dB. A series rppd with every node capacitor (36 Ohm
a side in the trim array, 57 and 42 Ohm with the node pads) adds a phase lead
near 0.1 ns. Ripple at tt dropped to 1.22 dB with a stand-in regulator, and
reads 1.24 dB in the sign-off run of 9eff8c5.

**Passband tilt from node 2.** Node 2 was about 3% light, which shifts its
own pole pair upward and tilts the passband. We added 50 fF to its pad.

**Trim LSB 3.7% small.** The off switch and the bottom-plate wiring stay in
series with each unit capacitor, so an LSB lost about 5 fF a unit. The unit
capacitor went from 10.6 to 10.8 um, which puts the span at +-20.2% at tt.

**Noise reads nan at ff, 125 C.** ngspice integrates .noise on logarithmic
segments, and a source whose density is exactly zero at one point turns
onoise_total into nan. The noise bench integrates the output spectrum itself.

**Supply ripple at the envelope frequency.** The cells are class-A inverters,
so the filter's supply current follows the envelope of a two-tone signal
(4 MHz for tones at 18 and 22 MHz). Through the regulator's output impedance
this put 12.8 mV of ripple on vreg, which modulates every cell's g. IM3 of the
whole circuit was -29.7 dBc at tt against -44.8 dBc with an ideal vreg. The
regulator now carries 5 nF of lv NMOS gate capacitance on vreg (0.41 mm2 of
gate) and a loop that the output pole shapes, which held vreg within 8 Ohm
from 2 to 10 MHz. IM3 is -42.9 dBc at tt, -40.9 at ss_cold and -35.9 at
ff_hot with the final Miller network.

**IM3 at ff_hot set by the cells.** With an ideal vreg the whole circuit still
gives -36.4 dBc at ff, 125 C, and halving the tones improves it by 13 dB, so
it is the cells' own third-order term. More margin there needs less swing on
the cells or more overdrive, not a better regulator (see the unit
transconductor above for what was done).

Regulator
---------

**First loop at 3 deg of phase margin.** With 20 uA in a ground-referenced
second stage the pass-gate pole sat near the crossing. The second stage now
runs 80 uA, and a 12 kOhm zero resistor is in series with the Miller
capacitor.

**Bias stuck in its low state.** An rhigh divider on nbias took the start-up
current. The divider now hangs from a replica of the bias diode.

**Overshoot to 1.71 V after a supply dip.** A ground-referenced second stage
held the pass gate still while vdd fell, the pass device turned off and the
amplifier wound up. Both stage outputs are now referred to vdd (folded-cascode
first stage, PMOS second stage), so the pass gate follows a supply step.

**Relaxation oscillation with vref stuck high.** The first fast clamp pulled
the pass gate up directly and fought the amplifier, which wound up meanwhile.
The clamp now pulls the first stage down instead.

**Clamp half on at ff, 125 C.** A narrow mirror at 60 uA left the comparator
output at 0.4 V, which pulled vreg down to 0.87 V. The mirror is 4 um wide and
the tail 20 uA.

**Clamp level tracks an hv NMOS Vgs.** It spanned 1.27 V (ff, 125 C) to
1.48 V (ss, -40 C), which left no room for the overshoot of a supply dip at
ss, -40 C and 1.98 V (1.662 V), and the soft min(vref, clamp_ref) knee cut the
vref-to-vreg gain to 2.2 at ff, 125 C. A 31 kOhm source resistor under the
replica diode flattens the level over temperature (1.37 to 1.50 V), a 2.4 pF
capacitor on clamp_ref gives a soft start of about 1 us, and the input pair
runs in weak inversion for a sharper knee. The peak at ss, -40 C, 1.98 V is
1.506 V in the sign-off run of 9eff8c5, and 1.542 V at the crossing of ss,
-40 C with bcs passives (doc/crossings.md).

**Miller loop with 5 nF on vreg.** Once the decoupling was added, the first
Miller capacitor (4.5 pF with a 12 kOhm zero) put its dominant pole above the
vreg pole (about 375 kHz), which left 24 deg of margin and a 150 Ohm impedance
peak at 450 kHz. A lag network on the first stage (10 pF, then 52 kOhm to vdd)
made the output pole the one that shapes the crossing. Because the
specification asks for a two-stage Miller amplifier, the lag network was then
turned into its Miller equivalent: 0.9 pF across the second stage in series
with a 240 kOhm nulling resistor. It gives 79 to 97 deg of margin and at least
9.5 dB of gain margin at the corners and the crossings, and IM3 of -42.9, -40.9
and -35.9 dBc (tt, ss_cold, ff_hot) against -43.4, -40.5 and -36.2 with the
lag network.

**Local resonance from a large Miller zero resistor.** A stage-2 resonance
near 20 to 35 MHz left 8 dB of gain margin. A resistive gate load, which keeps
the gate a low-impedance node, removed it. The nulling resistor of the final
Miller network is held near 240 kOhm for the same reason (1.2 MOhm gave no
margin at all).

**Second stage cut off at ss_cold.** An 88 uA sink was smaller than the gate
load's current, so the second stage cut off and the loop opened. The sink is
now 150 uA at tt (104 uA at ss_cold).

**Operating point fell back to a transient solution.** Two 1.5 fF bypass
capacitors left on nbias and ncasc from an experiment made the whole-circuit
operating point at ss_cold fall back on ngspice's transient method, with vreg
at 1.07 to 1.19 V. They were removed, and the benches now give the operating
point a start (nodeset) and stop when vreg is outside 0.9 to 1.2 V.

**Dropout bench read the clamp.** With the clamp at 1.50 V below vdd at
ss_cold, ldo_dropout measured the clamp level. The bench now holds clamp_ref
at 0.6 V.

**Soft start sizing.** 3.75 pF on clamp_ref made tune_start 4 us slower at
ss_cold, because the integrator wound up deeper while vreg lagged, and 1.35 pF
let vreg overshoot by 22% at power-up. 2.4 pF is used.

**Input pair squeezed at ff_hot.** The narrow cascode-bias diode ran at
about 0.95 V of overdrive, so ncasc reached 1.395 V and the folding nodes
0.544 V at ff_hot, which left the input pair 19 to 25 mV above Vdsat (and its
bias device in triode at ff, 125 C, 1.62 V). With the sinks still on nbias no
cascode level fitted every corner (a window of about 70 mV). The sinks now
have their own diode at a quarter of nbias's density, and the cascode bias is
a copy of the cascodes standing on 125 kOhm of rhigh, whose falling
resistance cancels the rising bias current. A first 54 um rhigh left the pair
at 59 mV at ff, 125 C with wcs passives; 46 um centres it. The smallest margin
is now 141 mV at ss_cold and ff_hot (ldo_margin). The larger sinks cost the
loop 3.6 deg of margin at ss_cold, which was left as it is.

**Half the decoupling.** With the input cell at 1.5g the cells, not vreg, set
IM3: with 2.5 nF on vreg IM3 at ff_hot is -38.8 dBc against -38.7 with 5 nF
(im3, nominal devices). The regulator's margin at ss_cold then falls to
33.8 deg (reg_loop, 59.3 at tt), because the output pole moves up into the
crossing that the Miller network sets. The decoupling stays at 5 nF until
the regulator is compensated for a smaller capacitor.

**Margin bench printed a stale figure.** A device name that ngspice could not
find left the previous reading in place. Each reading now starts from an
impossible value and the bench stops if it is still there. The same guard is
in tune_margin.

**Margins at ss, 125 C, 1.62 V.** At that crossing, where vreg is highest
(1.21 V), the cascode-bias PMOS xmcb1 had 48.5 mV of margin and the clamp
comparator's tail xmct 34.4 mV, and xmct was not in ldo_margin's list. Making
the cascode-bias diode four times wider alone took xmcb1 to 161 mV, but it
dropped the folding nodes, and the folding sinks fell to 37 mV at ff, 125 C,
1.62 V. The cascodes themselves are now four times wider too, at the diode's
density, which keeps the folding nodes where they were. The clamp pair is
twice as wide (8/0.5 um), which lowers its Vsg and gives xmct 145 mV at that
crossing. A 16/0.5 um pair gave 208 mV but loaded fb more than needed.

**Regulator clamp 1 mV over at ss with bcs resistors.** With bcs resistors at
ss and a stuck vref, the clamp peak at power-up reached 1.551 V at 125 C
(ldo_clamp with --at, before the margin change above) and 1.554 V after it.
The first resistor of the clamp string is 4 um longer, which lowers clamp_ref
by about 1% and gives 1.545 V.

Tuning loop
-----------

**Supply-following bias.** A 550 kOhm resistor to vdd set every current of
gm_tune, so the crossover ran from 121 to 627 kHz over the crossings and the
margin fell to 57.5 deg at ff, -40 C, 1.98 V. A beta multiplier in moderate
inversion still gave a 3.9 to 1 spread, and dV on rhigh against an rppd core
5.7 to 1, because the replica's sensitivity to vreg falls 2.5 times from -40
to 125 C. The core is now a weak-inversion beta multiplier whose resistor is
half rppd and half rhigh, so the pair's gm rises at hot, and dV is on rhigh.

**Start-up kick that stayed on.** With a narrow sense device the core's low
gate voltage could not pull the start-up node down, and the kick doubled the
bias at ss, -40 C, 1.98 V. The sense device now has the core diode's size.

**Second stage out of saturation.** A 4/2 um xm6 in strong inversion had 18
to 65 mV of margin at the hot corners. It is now a wide weak-inversion device
with the mirror degeneration cut to 60 mV.

**Replica at the triode edge.** With dV near 125 mV at ff_hot the replica's
NMOS sat 8 mV inside triode. dV was first cut to 25 to 40 mV, which kept 100
mV of margin but raised the g error from offsets to 4.6% (sigma) at tt. dV is
now 49 to 78 mV over corners and crossings, which leaves the replica's
cross-coupled NMOS at least 71.8 mV (tune_margin, make crossings).

**Slow recovery from the clamp.** While the clamp held vref, the first stage
wound down, and start-up took 32 us at ss_cold with -3 mV of offset. The clamp
now lifts the first stage with four times its excess.

**Loop clamped at ss, 125 C, 1.62 V.** clamp_ref at 0.225 vdd let the loop
ask for no more than about 1.15 V there, and the new cells need 1.205 V. It is
now 0.27 vdd.

**Start-up deadlock.** With 0.25 V of mirror degeneration the input pair went
into triode when its gates sat near 0.07 V at vreg = 0, and the operating
point settled with vref and vreg at 0. A weak-inversion mirror with 0.2 V of
degeneration and the pair's wells on vdd fixed it.

**Source-follower clamp never conducted.** Its PMOS needed a gate below 0 V.
A differential clamp pair replaced it.

**Clamp pair loaded vref.** In moderate inversion it added about 45 uS on
vref in normal operation, which cut the crossover by 2.5. A dead-zone
(current-threshold) mirror fixed it.

**Summing-node pole.** 200 kOhm against the pair's gates gave a pole near
300 kHz and 49 to 53 deg of margin. A resistor in series with the Miller
capacitor puts a zero on it.

**vcm off the cells' common mode.** After the cell was resized, the vcm
inverter no longer matched the cells' trip point (0.37 against 0.49 V). vcm is
now two fingers of the cell's own diode inverter.

**Systematic +1.4% of g at tt.** The replica's output conductance and the
divider load on Rref. The output-side summing resistors are 1.4% shorter.

**Crossover fell with the real regulator.** The regulator's lower gain gave
108 kHz at ff_hot. The Miller capacitor went from 4.0 to 3.3 pF.

**Crossover under 100 kHz at ss, 125 C, 1.62 V.** The loop's gain runs through
the cells' dg/dvreg, which is smallest where vreg is highest, and the
crossover was 87 kHz there against 260 kHz at ff, -40 C, 1.98 V. An all-rhigh
core resistor raises the integrator's gm more at hot and cut the spread from
3.0 to 2.7 to 1, and 4.1 pF instead of 4.6 pF centres it: 104.8 to 289.2 kHz
over the corners and the ten crossings (tune_loop, scratch configuration). With
4.6 pF the slow corner stayed at 93.4 kHz, 52.1 um put the fast one at
294.5 kHz, and 52.9 um left ss, 125 C at 101.4 kHz once the clamp string was
changed. A tail current copied from the cells' own diode current would have
cut the spread to 2.0 to 1, but without a filter it put a second 0 dB
crossing near 1 MHz, and with an RC filter on the mirror gate the operating
point at every -40 C corner fell back on ngspice's transient method and
stopped before the filter settled (vreg 1.169 V against 1.068 V). It is left
for a later change.

Pole pair layout
----------------

**Series resistor shorter than the kit draws.** trim_cap's series rppd was
4/0.28 um, and the kit's PCell draws no rppd shorter than 0.5 um. It is now
5.56/0.5 um, which keeps 36 Ohm a side with the model's end resistance.

**Well ties of vq too close to the vreg well.** The first cross-coupling
block kept 1.95 um between the vq and vreg wells and failed NBL.c and NBL.d,
because the ntap's nBuLay needs 3.2 um of PWell to the other tie and 2.2 um to
the other well. The wells are now 3.25 um apart.

**Pole 8% low once drawn.** The first extraction gave 33.3 MHz at tt
(pole bench) against 36.3 MHz for the schematic without wire loads. The drawn
wiring (TopMetal2 buses over the array, the bottom-plate tracks and the
cells' trunks) adds about 158 fF differential to each node pair, where the
schematic had estimated 5 fF. The fixed part of the trim array went from
13.52 to 11.4 um to give it back, and the extracted pole became 36.35, 34.45
and 38.3 MHz at tt, ss_cold and ff_hot. With the third trim attempt below the
fixed part is 11.66 um and the pole 36.35, 34.4 and 38.35 MHz (CI run of
2e14857).

**Trim span and steps with the drawn bottom-plate wiring.** Three attempts.

*First drawing (245c613).* The extraction put 53, 67, 88 and 117 fF on the bit
nets of bits 0 to 3 (about 33 fF of it the channel's bit line between its vss
shields, the same for every bit), where trim_cap had estimated 2 to 16 fF. An
off unit keeps its series share of that wiring, so bit 0 lost a quarter of its
step and bit 3 little. With these loads on the schematic array (then the bench
trim_span_drawn) the span was -18.3 to +18.3% at tt and the steps 0.78 to 1.42
LSB (tt), 0.86 to 1.56 (ss_cold) and 0.70 to 1.27 (ff_hot), against -20.4 to
+20.4% and 1.01 to 1.04 LSB without them.

*Second: switches under their columns.* Each column got its own switch for each
of its bits, in two rows just under the array, so that a bit net no longer
leaves its column and the 101 um channel is gone (trim_cap splits each bit net
into its two columns to match). The bit nets fell to 15, 14, 31 and 40 fF a
column net, 14.7, 14.4, 15.4 and 10.0 fF a unit: the span reached -19.1 to
+19.1% and the steps 0.94 to 1.17 LSB at tt, and 1.03 to 1.28 LSB at ss_cold
(trim_span with these loads, signoff sim at each corner). The 7 to 8 step was
still long, because bit 3's four units share one track and so carry the least
wiring a unit, and every unit step was short of one LSB.

*Third: every bit's unit sized for its own wiring (2e14857).* The rows were
reordered so that the single-unit bits sit nearest their switches and bit 3's
track runs on under the top dummy row, which brought the wiring a unit to 13.8,
13.4, 12.3 and 9.8 fF; bit 3 still carried the least, since its track cannot
grow four times as long as bit 0's inside the array. Each bit's unit side now
gives back its own share (wiring 15.2, 14.6, 13.2 and 10.3 fF a unit with the
larger plates): 11.14, 11.125, 11.055 and 10.975 um. The fixed part grew from
11.4 to 11.66 um so that the extracted pole stays at 36.35 MHz at tt. trim_span, which
now adds the bit nets' extracted wiring itself (benches/bit_wiring.inc, written
by layout/bit_wiring.py and compared in CI), gives -19.99 to +19.98% at tt and
steps of 0.998 to 1.000, 1.097 to 1.100 and 0.897 to 0.902 LSB at tt, ss_cold
and ff_hot (CI run of 2e14857). The separate
trim_span_drawn rows were folded into the trim_span rows, whose limits they
shared.

Model
-----

**A model that left out the pole pair's own wiring.** The first model built
each node from the schematic trim array with its bit-net wiring
(benches/bit_wiring.inc), its pad and its cells, and it read the centre
frequency at the transistors' code 1.5% high at every corner (20.18 against
19.89 MHz at tt) and the band edge 0.31, 0.34 and 0.34 dB low at tt, ss_cold
and ff_hot (the model bench with ``signoff sim`` at each corner, on a working tree
that was never committed, before benches/model/pole.sp existed). That is most of the 0.5 dB that the model_edge_error
row allows. The extracted pole pair carries the wiring of its node ports and
top plates, which the schematic does not hold. The model bench now also runs
one extracted pole pair at code 8 (benches/model/pole.sp) and takes each
path's node capacitance less the schematic array and the pair's cells as that
path's wiring (48 fF on I and 59 fF on Q at tt). With it the centre frequency
at code 8 is within 0.2% of the transistors' at tt and ss_cold (19.85 against
19.89, 18.74 against 18.78 MHz) and 0.8% at ff_hot (20.89 against 21.06 MHz),
and the band-edge error is 0.053, 0.003 and 0.044 dB.

Because that wiring is calibrated at code 8, a trim bank that is wrong at code
8 is taken up by it there. The planted trim_msb_half therefore moves the
model's centre frequency at code 8 by only 0.4% (19.92 against 19.85 MHz at
tt), while the model's trim span falls from 51.9 to 33.5%. The model's fault
row is the trim span for that reason (model_trim_span, at least 48.4%).

Well bias, second generator
---------------------------

**A drop that followed vreg.** The first q_bias held its reference under
vreg: the Vsg of the reference PMOS, the Vsg of its feedback PMOS with body
effect and the Vdsat of the NMOS mirror, about 1.11 V at tt against 1.016 V
of vreg. The mirror sat in triode and the current was set by vreg less the
feedback device's Vsg, so the drop followed vreg (+0.17 mV per mV at ss, -40
C), and the threshold tracking of its comments held only at 125 C. Its
limiter, a PMOS from vq to ground on a level near 0.95 V, already acted in the
range: at ff, 125 C the drop fell from 68.6 to 40.7 mV as vreg rose from 1.00
to 1.20 V (q_bias alone with vreg forced, clean clone of e93e898). Every loop
of the new generator runs from vdd, so none of them sees vreg, and the drop
moves by at most 0.9 mV over vreg +-50 mV (q_bias_op, ss, 125 C).

**The lv PMOS threshold alone cannot set the drop.** The drop that puts the
cells at -0.5% of g runs from 40 mV (ff, 125 C) to 86 mV (ss at both
temperature extremes) and falls only 10 mV from -40 to 125 C at tt
(well_sweep at eleven corners and crossings). The PMOS's weak-inversion Vsg
falls 127 mV over that range, so a drop in proportion to it, which is what the
first q_bias made, missed the centre by up to 0.53% of g at ss, 125 C and
0.42% at sf, 125 C. A least-squares fit of the needed drop against diode
voltages of the kit's devices found that the PMOS and NMOS thresholds together
with a nearly flat part subtracted leave at most 0.17% of g (0.24% with a
flat part that does not move with temperature), while sums of device voltages
and a PTAT term alone leave 0.35%, or need large terms of opposite sign that
multiply mismatch. The generator therefore sums a PMOS Vsg/R and an NMOS
Vgs/R current and subtracts a pnp Vbe/R current.

**Reference densities.** With the NMOS reference at 4.8/4 um and the PMOS
at 48/2 um the fitted circuit missed the centre by up to 0.36% of g. At
2.2/2 and 24/2 um it is within 0.17%. The resistors were fitted as I x Rdrop,
because fitting the raw currents blamed the resistor corners (Rdrop runs from
38.6 to 47.1 kOhm) on the devices.

**A Vbe loop that only held its off state.** With the NMOS diode of the
Vbe/R loop on the resistor side, the loop gain at the running point is about
Vbe/VT, 28, and only the state without current is stable. The diode is on the
pnp side. A W/L 8 pair with 97 um source resistors then left the pair 8.5 mV
of margin at ff, 125 C, so it is 8/4 um with 60 um resistors.

**Limiter level in triode.** A first level, made from degenerated PMOS
copies, went into triode at 1.62 V, and its knee fell to 1.18 to 1.32 V, so
the limiter cut the drop to -31.7 mV at ss, 125 C, 1.62 V. A shunt to ground
let vq fall 0.53 V below vreg in the supply dip, when the level collapses. The
shunt now goes to vreg, so it cannot take vq below vreg.

**PTAT start-up.** The PTAT loop that sets the limiter's level is
self-biased. Four start-up circuits were tried. A detector on the loop's gate
node never fired at 125 C, because that node floats up on leakage (q_start at
tt, 125 C: 24.9 us and a drop of -0.29 V). A detector through a pnp kept the
kick on (16 uA in the loop). A PMOS copy as detector was fooled during the
ramp (39.9 us at tt, -40 C). A strong kick overshot the level to 1.9 V, and
vq peaked at 1.572 V (ss, -40 C, 1.98 V). The last detector also made the
operating point fail in 3 of 30 mismatch draws at ss_cold, and the loop sat
without current in DC at sf, -40 C, 1.62 V. A trickle of about 0.1 uA from
the Vbe loop into the PTAT loop's diode now leaves it no state without
current, and all 30 draws converge at ss_cold (q_bias_op with 30 samples).

**Knee level that followed vdd.** The first knee level summed a PTAT
current from a 1:8 pnp pair and a copy of the drop's Vbe current into a
resistor. Its NMOS pair and copies stood on pnp emitters with their drains on
nodes that follow vdd, so the level moved 64 to 116 mV from 1.62 to 1.98 V
(1.36 to 1.47 V over the corners), which put the knee below 1.40 V at 1.62 V
and near 1.55 V at 1.98 V. It is now a bandgap loop of the Banba kind with an
amplifier and hv cascodes, and the level sits at 1.451 to 1.469 V at the
eleven corners and both supplies (a knee sweep of forced vq). Without the
cascodes the level still moved 15 to 23 mV, and with their drains at the
level itself the loop latched with the level at vdd. A kick on the cascode
gate is needed too, because without it the cascodes and the limiter's
reference current could rest off together (q_start 33.7 us at tt, 125 C).

**Limiter that toggled.** With vreg held just under the knee, the limiter
switched its shunt fully on and off with a period near 6 us (41 to 50 mV of
vq ripple at tt). A 0.1 pF Miller capacitor across its inverter makes it
settle. 0.5 pF did too, but it held the shunt on during start-up, and q_start
took 17.5 us at ss, 125 C.

**Drop mismatch at the edge.** The first cut's drop had 0.93 mV of sigma at
ss_cold over 100 draws, with each of the four loops and the output mirror
adding about the same share. Wider mirrors alone barely helped, and longer
references moved the drop by up to 14 mV, which would need a new fit. The
PMOS loop's NMOS mirror is three times larger in width and length and the
NMOS loop's PMOS mirror twice, which keeps the drop within 0.3 mV and gives
0.78 mV at ss_cold over the row's 30 draws.

**Crossings, third attempt.** The new generator is the third attempt at
holding the cells' residual at every crossing, after the first q_bias and its
wider output mirror above. It meets the window at the ten crossings of
``make crossings`` (-0.26 to -0.69% of g), but the review found -0.84% at ff,
-40 C with wcs resistors and -0.18% at ss, -40 C, 1.98 V with bcs resistors,
because the drop moves with the resistor corner (see the design review). Those
cases stay in ``signoff/pending``.
