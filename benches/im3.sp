* im3: two complex tones at +18 and +22 MHz, 100 mV peak differential each
.include filter_top.inc

vsupply vdd 0 {vdd}

* tone 1 at +18 MHz and tone 2 at +22 MHz, Q 90 deg behind I, 50 mV a pin
* The sources hold the mixer's DC of 0 V; the pins are AC coupled.
vsip sip t2ip sin(0 50m 18meg 0 0 90)
vt2ip t2ip 0 sin(0 50m 22meg 0 0 90)
vsin sin t2in sin(0 50m 18meg 0 0 -90)
vt2in t2in 0 sin(0 50m 22meg 0 0 -90)
vsqp sqp t2qp sin(0 50m 18meg 0 0 0)
vt2qp t2qp 0 sin(0 50m 22meg 0 0 0)
vsqn sqn t2qn sin(0 50m 18meg 0 0 180)
vt2qn t2qn 0 sin(0 50m 22meg 0 0 180)

.control
op
.include trim_search.inc

* 2 us for the filter and the coupling to settle, then an exact 1 us window
save out_ip out_in out_qp out_qn
tran 0.25n 3u 2u
let yi = v(out_ip)-v(out_in)
let yq = v(out_qp)-v(out_qn)
wrdata im3.txt yi yq
.endc
.end
