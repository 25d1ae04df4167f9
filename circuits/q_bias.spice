* q_bias: n-well bias vq of the cancelling PMOS, a drop above vreg that follows the lv PMOS threshold

.subckt q_bias vreg vq vdd vss

* threshold reference on vreg: xmref holds its Vsg across xrref
* xmref sits in weak inversion (W/L 10 at about 1.9 uA), so its Vsg moves
* with the lv PMOS threshold over process and temperature, as the cells'
* output conductance needs. All lv devices here stay below vreg.
xrref vreg x vss rppd w=0.5u l=380u                    $ 200 kOhm, 1.9 uA at tt
xmref y x vreg vreg sg13_lv_pmos w=20u l=2u
xmfb z y x vreg sg13_lv_pmos w=4u l=2u             $ feedback, holds x at vreg less Vsg(xmref)
xmn1 z z vss vss sg13_lv_nmos w=4u l=10u               $ long for mirror accuracy
xmn2 y z vss vss sg13_lv_nmos w=4u l=10u               $ 1:1 with xmn1

* start-up
xms1 start vss vreg vreg sg13_lv_pmos w=0.3u l=20u     $ weak pull-up, about 0.1 uA
xms2 start z vss vss sg13_lv_nmos w=2u l=1u            $ outruns xms1 once the core runs
xms3 y start vss vss sg13_lv_nmos w=0.5u l=1u          $ kick, off once start falls

* output current into vq, one way only
* The cascode holds xmn3's drain near that of xmn1, so the copy does not
* move with vdd. vq - vreg = I·xrdrop = Vsg(xmref)·xrdrop/xrref, and both
* resistors are rppd of one width, so the passive corners cancel.
xmn3 mirror_cascode z vss vss sg13_lv_nmos w=4u l=10u  $ 1:1 copy of xmn1
xmcascode mirror x mirror_cascode vss sg13_lv_nmos w=2u l=1u $ short, so it stays saturated
xmpd mirror mirror vdd vdd sg13_hv_pmos w=16u l=4u ng=2 $ W/L 8, low Vsg for headroom
xmpo vq mirror vdd vdd sg13_hv_pmos w=16u l=4u ng=2  $ wide, keeps its copy with 0.3 V left at 1.62 V
xrdrop vq vreg vss rppd w=0.5u l=96u                   $ 50 kOhm, 94 mV at tt
* vq follows a rising vreg through this, with the cells' wells as its load
xcq vq vreg cap_cmim w=36.5u l=36.5u                   $ 2 pF, near the wells' own capacitance

* flat level for the limiter: beta multiplier as in the ldo
xmb1 nbias nbias vss vss sg13_hv_nmos w=2u l=2u         $ 2.5 uA
xmb2 pbias nbias nbias_source vss sg13_hv_nmos w=8u l=2u $ K = 4
xrb nbias_source vss vss rppd w=1u l=160u              $ 42 kOhm sets 2.5 uA
xmb3 nbias pbias vdd vdd sg13_hv_pmos w=4u l=2u         $ 1:1 mirror
xmb4 pbias pbias vdd vdd sg13_hv_pmos w=4u l=2u
xmbs1 bias_start vss vdd vdd sg13_hv_pmos w=0.3u l=20u  $ weak pull-up
xmbs2 bias_start nbias vss vss sg13_hv_nmos w=2u l=1u   $ outruns xmbs1 once the bias runs
xmbs3 pbias bias_start nbias vss sg13_hv_nmos w=1u l=1u  $ kick

* limiter
* level is a replica of nbias lifted by 2.5 uA in xrlevel, about 0.95 V
* with little slope. xmshunt then takes the output current once vq passes
* level plus its Vsg, near 1.45 V, so vq stays below 1.55 V when vreg sits
* at its clamp. Its subthreshold current at 125 C takes a few percent of the
* drop at ss, which is why it is no wider.
xmlevel level pbias vdd vdd sg13_hv_pmos w=4u l=2u      $ 2.5 uA copy
xrlevel level level_low vss rppd w=1u l=200u            $ 52 kOhm lift
xmlevel_low level_low level_low vss vss sg13_hv_nmos w=2u l=2u $ replica of xmb1
xmshunt vss level vq vq sg13_lv_pmos w=3u l=1u            $ holds vq at 1.542 V after a dip at ss -40 C, bcs

.ends q_bias
