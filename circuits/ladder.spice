* ladder: complex third-order Butterworth, I and Q paths around three pole pairs

.subckt ladder in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn trim3 trim2 trim1 trim0 vcm vreg vq vss

* input coupling, 2 pF into the input cells' gates
* 150 kOhm of rhigh to vcm keeps the high-pass corner below 1 MHz at ff 125 C
xacip in_ip gip cap_cmim w=36.5u l=36.5u
xacin in_in gin cap_cmim w=36.5u l=36.5u
xacqp in_qp gqp cap_cmim w=36.5u l=36.5u
xacqn in_qn gqn cap_cmim w=36.5u l=36.5u
xrip gip vcm vss rhigh w=0.5u l=55u
xrin gin vcm vss rhigh w=0.5u l=55u
xrqp gqp vcm vss rhigh w=0.5u l=55u
xrqn gqn vcm vss rhigh w=0.5u l=55u

* the three pole pairs, node 3 is the output
xn1 n1ip n1in n1qp n1qn trim0 trim1 trim2 trim3 vreg vq vss pole_pair
xn2 n2ip n2in n2qp n2qn trim0 trim1 trim2 trim3 vreg vq vss pole_pair
xn3 out_ip out_in out_qp out_qn trim0 trim1 trim2 trim3 vreg vq vss pole_pair

* node pads, each node's own share of 0.8 C_nom less its cells' capacitance
* (node 1 carries 11 unit outputs and 7 inputs, node 2 carries 6 and 8,
* node 3 carries 8 and 7 and the 1 pF differential of the ADC)
* with about the same series time constant as the trim arrays (64 and 41 Ohm a side)
xp1i1 p1ip p1in cap_cmim w=15.74u l=15.74u
xp1i2 p1in p1ip cap_cmim w=15.74u l=15.74u
xp1q1 p1qp p1qn cap_cmim w=15.74u l=15.74u
xp1q2 p1qn p1qp cap_cmim w=15.74u l=15.74u
xr1ip n1ip p1ip vss rppd w=4u l=0.7u
xr1in n1in p1in vss rppd w=4u l=0.7u
xr1qp n1qp p1qp vss rppd w=4u l=0.7u
xr1qn n1qn p1qn vss rppd w=4u l=0.7u
xp2i1 p2ip p2in cap_cmim w=19.81u l=19.81u
xp2i2 p2in p2ip cap_cmim w=19.81u l=19.81u
xp2q1 p2qp p2qn cap_cmim w=19.81u l=19.81u
xp2q2 p2qn p2qp cap_cmim w=19.81u l=19.81u
xr2ip n2ip p2ip vss rppd w=4u l=0.362u
xr2in n2in p2in vss rppd w=4u l=0.362u
xr2qp n2qp p2qp vss rppd w=4u l=0.362u
xr2qn n2qn p2qn vss rppd w=4u l=0.362u

* I path: input 1.5g, termination g, gyrator g/2 into node 2 and g out of it
* The input is three units, not four: 2.5 dB less passband gain lowers the
* swing at every node, which IM3 at ff 125 C needs.
* The terminations stay 1.0 and 0.8% weak, as set for the earlier centre of
* +0.19% of g. With the cells at -0.5% (wells at a fixed drop, extracted pole
* pair, tt), terminations sized to cancel the residual (gscale 1.0275 and
* 1.02) lost 0.38 dB of band edge against these, and weaker ones (0.975 and
* 0.98) gained 0.17 dB but cost 0.2 dB of IM3 at ff 125 C.
xinI gip gin n1ip n1in vreg vq vss nauta_gm size=3
xt1I n1ip n1in n1in n1ip vreg vq vss nauta_gm size=2 gscale=0.990
xg21I n2ip n2in n1in n1ip vreg vq vss nauta_gm size=2
xg12I n1ip n1in n2ip n2in vreg vq vss nauta_gm size=1
xg32I out_ip out_in n2in n2ip vreg vq vss nauta_gm size=1
xg23I n2ip n2in out_ip out_in vreg vq vss nauta_gm size=2
xt3I out_ip out_in out_in out_ip vreg vq vss nauta_gm size=2 gscale=0.992

* Q path, the same
xinQ gqp gqn n1qp n1qn vreg vq vss nauta_gm size=3
xt1Q n1qp n1qn n1qn n1qp vreg vq vss nauta_gm size=2 gscale=0.990
xg21Q n2qp n2qn n1qn n1qp vreg vq vss nauta_gm size=2
xg12Q n1qp n1qn n2qp n2qn vreg vq vss nauta_gm size=1
xg32Q out_qp out_qn n2qn n2qp vreg vq vss nauta_gm size=1
xg23Q n2qp n2qn out_qp out_qn vreg vq vss nauta_gm size=2
xt3Q out_qp out_qn out_qn out_qp vreg vq vss nauta_gm size=2 gscale=0.992

* routing between the pole pairs and to the pins
xwg1 gip vss cparasitic c=15f
xwg2 gin vss cparasitic c=15f
xwg3 gqp vss cparasitic c=15f
xwg4 gqn vss cparasitic c=15f
xwo1 out_ip vss cparasitic c=30f
xwo2 out_in vss cparasitic c=30f
xwo3 out_qp vss cparasitic c=30f
xwo4 out_qn vss cparasitic c=30f

.ends ladder
