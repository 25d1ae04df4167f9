* irr: image rejection at -20 MHz against +20 MHz
.include filter_top.inc

vsupply vdd 0 {vdd}
vsip sip 0 0
vsin sin 0 0
vsqp sqp 0 0
vsqn sqn 0 0

.control
op
let vreg_v = v(xdut.vreg)
print vreg_v
.include trim_search.inc
.endc
.end
