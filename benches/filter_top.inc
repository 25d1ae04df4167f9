* whole filter with its bench parts, shared by the filter benches

.include ../circuits/ladder.spice
.include ../circuits/gm_tune.spice
.include ../circuits/aureate_ladder.spice

* off-chip reference resistor
rrefx rref_p rref_n 5.0k

* trim pins, static code at the logic level
vt3 st3 0 {dvdd}
vt2 st2 0 0
vt1 st1 0 0
vt0 st0 0 0
rt3 st3 trim3 100
rt2 st2 trim2 100
rt1 st1 trim1 100
rt0 st0 trim0 100

* complex AC stimulus, Q 90 deg behind I, in series with each deck's own
* transient sources sip sin sqp sqn; 500 Ohm a pin is the mixer's output
vaip sip aip dc 0 ac 0.5
vain sin ain dc 0 ac 0.5 180
vaqp sqp aqp dc 0 ac 0.5 -90
vaqn sqn aqn dc 0 ac 0.5 90
rsip aip in_ip 500
rsin ain in_in 500
rsqp aqp in_qp 500
rsqn aqn in_qn 500

* a start for the operating point, which is delicate at ss_cold
.nodeset v(xdut.vreg)=1.03 v(xdut.vref)=0.31 v(xdut.vcm)=0.45

xdut vdd 0 in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn trim3 trim2 trim1 trim0 rref_p rref_n aureate_ladder

* ADC inputs
cadc1 out_ip 0 2p
cadc2 out_in 0 2p
cadc3 out_qp 0 2p
cadc4 out_qn 0 2p
