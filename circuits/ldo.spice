* ldo: vreg regulator for the Nauta cells, hv PMOS pass device

.subckt ldo vref vreg vdd vss

* bias: beta multiplier
* nbias sits near 0.82 V with almost no temperature slope
xmb1 nbias nbias vss vss sg13_hv_nmos w=2u l=2u         $ 2.5 uA at tt, long L for supply rejection
xmb2 pbias nbias nbias_source vss sg13_hv_nmos w=8u l=2u $ K = 4
xrb nbias_source vss vss rppd w=1u l=160u              $ 42 kOhm sets 2.5 uA
xmb3 nbias pbias vdd vdd sg13_hv_pmos w=4u l=2u
xmb4 pbias pbias vdd vdd sg13_hv_pmos w=4u l=2u

* start-up
xms1 startup vss vdd vdd sg13_hv_pmos w=0.3u l=20u     $ weak pull-up, about 0.3 uA
xms2 startup nbias vss vss sg13_hv_nmos w=2u l=1u      $ outruns xms1 once the bias runs
xms3 pbias startup nbias vss sg13_hv_nmos w=1u l=1u

* cascode bias
* A replica of the cascodes stands on an rhigh resistor, so the folding nodes
* sit near the resistor's drop, 0.31 to 0.41 V. rhigh falls 2300 ppm/K while the
* bias current rises with temperature, which keeps that drop nearly flat.
* The cascodes run at a low current density, so that ncasc is a small Vgs
* above the drop and xmcb1 keeps its headroom at ss, 125 C and 1.62 V, where
* the Vgs is largest.
xmcb1 ncasc pbias vdd vdd sg13_hv_pmos w=4u l=2u       $ 2.5 uA
xmcb2 ncasc ncasc casc_source vss sg13_hv_nmos w=8u l=1u $ cascode density at 2.5 uA
xrcb casc_source vss vss rhigh w=0.5u l=46u            $ 125 kOhm

* clamp references
* Replica of xmb1 so that the rhigh string does not load the bias loop. Its
* source resistor adds a rising slope that cancels the falling Vgs, so
* clamp_ref/alpha, the highest vreg the amplifier regulates to, stays flat
* over temperature: 1.47 to 1.48 V at ss, 1.42 to 1.43 V at tt, 1.36 to 1.38 V
* at ff (ldo_margin's operating point at -40, 27 and 125 C). fast_ref sits 3%
* above it. With bcs resistors at ss it reaches 1.52 to 1.54 V, and a stuck
* vref overshoots it by up to 21 mV at power-up, so xrc1 is long enough to
* keep that peak below 1.55 V.
xmr1 nref pbias vdd vdd sg13_hv_pmos w=4u l=2u
xmr2 nref nref nref_source vss sg13_hv_nmos w=2u l=2u
xrtemp nref_source vss vss rppd w=1u l=120u            $ 31 kOhm, flat from -40 to 125 C
xrc1 nref ref1 vss rhigh w=0.5u l=127u
xrc2 ref1 fast_ref vss rhigh w=0.5u l=69u
xrc3 fast_ref clamp_ref vss rhigh w=0.5u l=6u
xrc4 clamp_ref ref3 vss rhigh w=0.5u l=100u
xrc5 ref3 vss vss rhigh w=0.5u l=100u
* Soft start. clamp_ref rises with about 1 us of delay when the bias starts,
* so vreg follows it up instead of overshooting from a saturated amplifier.
* Much more delays the tuning loop's start-up at ss -40 C.
xcsoft clamp_ref vss cap_cmim w=40u l=40u               $ 2.4 pF

* first stage: hv PMOS pair folded into NMOS cascodes
* xm1b in parallel with the vref input makes the reference min(vref, clamp_ref).
* The pair runs in weak inversion, where this knee is sharpest, and it still
* costs the vref-to-vreg gain about 12% at ff 125 C (2.9 against 3.33).
xmt tail pbias vdd vdd sg13_hv_pmos w=16u l=2u         $ 10 uA
xm1a fold_ref vref tail tail sg13_hv_pmos w=100u l=0.5u ng=10  $ W/L 200 at 5 uA
xm1b fold_ref clamp_ref tail tail sg13_hv_pmos w=100u l=0.5u ng=10
xm2 fold_out fb_in tail tail sg13_hv_pmos w=100u l=0.5u ng=10
* The folding sinks get their own diode at a quarter of nbias's current density.
* That takes their Vdsat at ff 125 C from 0.29 to 0.20 V and leaves room for
* the input pair above the folding nodes.
xmfp nfold pbias vdd vdd sg13_hv_pmos w=4u l=2u        $ 2.5 uA
xmfd nfold nfold vss vss sg13_hv_nmos w=8u l=2u        $ a quarter of the sinks' density
xmf1 fold_ref nfold vss vss sg13_hv_nmos w=32u l=2u ng=4 $ 10 uA folding sinks
xmf2 fold_out nfold vss vss sg13_hv_nmos w=32u l=2u ng=4
xmc1 mirror ncasc fold_ref vss sg13_hv_nmos w=16u l=1u ng=2 $ 5 uA at xmcb2's density
xmc2 stage1 ncasc fold_out vss sg13_hv_nmos w=16u l=1u ng=2
xml1 mirror mirror vdd vdd sg13_hv_pmos w=4u l=1u
xml2 stage1 mirror vdd vdd sg13_hv_pmos w=4u l=1u

* Miller compensation of the second stage, with a nulling resistor
* Seen from stage1 the 0.9 pF, times the second stage's gain, makes an
* integrator at low frequency, and the 240 kOhm, divided by that gain, leaves
* a flat gain above it, near 300 kHz. With 5 nF on vreg the output pole is
* then the one that shapes the crossing, at 3 to 8 MHz.
xcc stage1 miller cap_cmim w=24.5u l=24.5u             $ 0.9 pF
xrz miller gate vss rhigh w=0.5u l=80u                 $ 240 kOhm

* second stage
* A resistive load to vdd keeps the gate a low-impedance node (pole near 20 MHz)
* and refers it to vdd, so the pass gate follows a supply step.
xms gate stage1 vdd vdd sg13_hv_pmos w=32u l=0.5u ng=8 $ small gate for a high stage1 pole
xmg gate nbias vss vss sg13_hv_nmos w=120u l=2u ng=30  $ 150 uA at tt, 104 uA at ss_cold
xrgate vdd gate vss rppd w=1u l=57u                    $ 15 kOhm, gate down to 0.14 V at ss_cold
* The sink must exceed what the load resistor draws at the lowest gate voltage,
* or xms cuts off and the loop opens (ss -40 C at 1.62 V is the hardest case).

* fast clamp: comparator on fb against fast_ref, pulls stage1 down
* Pulling stage1 down turns xms on, which lifts the pass gate without going
* through the Miller network.
xmct clamp_tail pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2   $ 20 uA for a few ns of delay
xmca sense fb clamp_tail clamp_tail sg13_hv_pmos w=8u l=0.5u $ low Vsg, for xmct's headroom
xmcb trip fast_ref clamp_tail clamp_tail sg13_hv_pmos w=8u l=0.5u
xmcn1 sense sense vss vss sg13_hv_nmos w=4u l=0.5u
xmcn2 trip sense vss vss sg13_hv_nmos w=4u l=0.5u
xmxc stage1 trip vss vss sg13_hv_nmos w=8u l=0.5u

* pass device
xmp vreg gate vdd vdd sg13_hv_pmos w=440u l=0.4u ng=44  $ W/L 1100: 4 mA at 0.11 V drop, ss -40 C, 1.62 V

* decoupling, lv NMOS gate capacitance
* 409600 um2 at 12.2 to 12.8 fF/um2 gives 5.0 nF (ss -40 C) to 5.2 nF (ff 125 C).
* The filter's supply current follows the signal envelope. With the loop, this
* capacitance holds vreg within 6 Ohm at 4 MHz, where two-tone IM3 is made.
* Gate leakage is 0.06 mA at tt and 0.4 mA at ff 125 C.
xcd1 vss vreg vss vss sg13_lv_nmos w=10240u l=10u ng=1024
xcd2 vss vreg vss vss sg13_lv_nmos w=10240u l=10u ng=1024
xcd3 vss vreg vss vss sg13_lv_nmos w=10240u l=10u ng=1024
xcd4 vss vreg vss vss sg13_lv_nmos w=10240u l=10u ng=1024

* feedback divider, alpha = 3/10 from equal units
xrd1 vreg div1 vss rppd w=1u l=57u                     $ 15 kOhm units, 6.7 uA at 1.0 V
xrd2 div1 div2 vss rppd w=1u l=57u
xrd3 div2 div3 vss rppd w=1u l=57u
xrd4 div3 div4 vss rppd w=1u l=57u
xrd5 div4 div5 vss rppd w=1u l=57u
xrd6 div5 div6 vss rppd w=1u l=57u
xrd7 div6 fb vss rppd w=1u l=57u
xrd8 fb div8 vss rppd w=1u l=57u
xrd9 div8 div9 vss rppd w=1u l=57u
xrd10 div9 vss vss rppd w=1u l=57u
* The loop probe goes across xrf, where the loop only drives a gate.
xrf fb fb_in vss rppd w=1u l=57u
* Feed-forward lead, zero near 2.5 MHz. More costs the tuning loop phase,
* because vref then sees a falling vreg gain above 1 MHz.
xcff vreg fb cap_cmim w=20u l=20u                      $ 0.6 pF

* wire loads
xcw1 gate vss cparasitic c=20f
xcw2 vreg vss cparasitic c=50f
xcw3 stage1 vss cparasitic c=5f
xcw4 fb vss cparasitic c=5f
xcw5 miller vss cparasitic c=5f

.ends ldo
