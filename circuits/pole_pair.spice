* pole_pair: I and Q integrating nodes of one ladder node, with their cross-coupling

.subckt pole_pair ip in qp qn t0 t1 t2 t3 vreg vq vss

xci ip in t0 t1 t2 t3 vss trim_cap
xcq qp qn t0 t1 t2 t3 vss trim_cap

* 2g each way (omega_IF = 2 x the 10 MHz edge), so size 4
* I to Q is non-inverting and Q to I inverting: that shifts the poles to +20 MHz
xiq ip in qp qn vreg vq vss nauta_gm size=4
xqi qp qn in ip vreg vq vss nauta_gm size=4

.ends pole_pair
