* ldo: vreg regulator for the Nauta cells, hv PMOS pass device

.subckt ldo vref vreg vdd vss

* bias: beta multiplier
* nbias sits near 0.82 V with almost no temperature slope, so the clamp levels are derived from it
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
xmcb1 ncasc pbias vdd vdd sg13_hv_pmos w=4u l=2u
xmcb2 ncasc ncasc vss vss sg13_hv_nmos w=0.5u l=4u     $ high density puts ncasc a Vdsat above the folding sinks

* clamp references
* Replica of xmb1 so that the rhigh string does not load the bias loop.
* clamp_ref/alpha is the highest vreg the amplifier will regulate to (1.48 V at ss -40 C,
* 1.38 V at tt, 1.27 V at ff 125 C). fast_ref sits 3% above it.
xmr1 nref pbias vdd vdd sg13_hv_pmos w=4u l=2u
xmr2 nref nref vss vss sg13_hv_nmos w=2u l=2u
xrc1 nref ref1 vss rhigh w=0.5u l=100u
xrc2 ref1 fast_ref vss rhigh w=0.5u l=69u
xrc3 fast_ref clamp_ref vss rhigh w=0.5u l=6u
xrc4 clamp_ref ref3 vss rhigh w=0.5u l=100u
xrc5 ref3 vss vss rhigh w=0.5u l=100u

* first stage: hv PMOS pair folded into NMOS cascodes
* xm1b in parallel with the vref input makes the reference min(vref, clamp_ref)
xmt tail pbias vdd vdd sg13_hv_pmos w=16u l=2u         $ 10 uA
xm1a fold_ref vref tail tail sg13_hv_pmos w=20u l=1u ng=2      $ weak inversion for headroom at 0.3 V inputs
xm1b fold_ref clamp_ref tail tail sg13_hv_pmos w=20u l=1u ng=2
xm2 fold_out fb_in tail tail sg13_hv_pmos w=20u l=1u ng=2
xmf1 fold_ref nbias vss vss sg13_hv_nmos w=8u l=2u     $ 10 uA folding sinks
xmf2 fold_out nbias vss vss sg13_hv_nmos w=8u l=2u
xmc1 mirror ncasc fold_ref vss sg13_hv_nmos w=4u l=1u
xmc2 stage1 ncasc fold_out vss sg13_hv_nmos w=4u l=1u
xml1 mirror mirror vdd vdd sg13_hv_pmos w=4u l=1u
xml2 stage1 mirror vdd vdd sg13_hv_pmos w=4u l=1u

* second stage
* Both stage outputs are referred to vdd, so the pass gate follows a supply step.
* The pull-down is a current sink, so the fast clamp never fights a strong device.
xms gate stage1 vdd vdd sg13_hv_pmos w=64u l=1u ng=16  $ same density as xml1 at 80 uA
xmg gate nbias vss vss sg13_hv_nmos w=64u l=2u ng=16   $ 80 uA keeps the pass gate pole above 20 MHz
xcc comp gate cap_cmim w=55u l=55u                     $ 4.5 pF Miller
xrz stage1 comp vss rppd w=1u l=45u                    $ 12 kOhm zero against the vreg pole at 1 mA

* fast clamp: comparator on fb against fast_ref, pulls the Miller node down
* Acting on stage1 moves the pass gate at the Miller rate and leaves no wound-up state behind.
xmct clamp_tail pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2   $ 20 uA for a few ns of delay
xmca sense fb clamp_tail clamp_tail sg13_hv_pmos w=4u l=0.5u
xmcb trip fast_ref clamp_tail clamp_tail sg13_hv_pmos w=4u l=0.5u
xmcn1 sense sense vss vss sg13_hv_nmos w=4u l=0.5u
xmcn2 trip sense vss vss sg13_hv_nmos w=4u l=0.5u
xmxc stage1 trip vss vss sg13_hv_nmos w=8u l=0.5u

* pass device
xmp vreg gate vdd vdd sg13_hv_pmos w=360u l=0.4u ng=36  $ W/L 900: 4 mA at 0.1 V drop, ss -40 C, 1.62 V

* decoupling, 29 pF
* More would pull the vreg pole below the loop crossing at 1 mA.
xcd1 vreg vss cap_cmim w=70u l=70u
xcd2 vreg vss cap_cmim w=70u l=70u
xcd3 vreg vss cap_cmim w=70u l=70u
xcd4 vreg vss cap_cmim w=70u l=70u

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

* wire loads
xcw1 gate vss cparasitic c=20f
xcw2 vreg vss cparasitic c=50f
xcw3 stage1 vss cparasitic c=5f
xcw4 fb vss cparasitic c=5f

.ends ldo
