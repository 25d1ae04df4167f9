* idd: supply current with the filter idle, nearest trim code
.include filter_top.inc

vsupply vdd 0 {vdd}
vsip sip 0 0
vsin sin 0 0
vsqp sqp 0 0
vsqn sqn 0 0

.control
op
.include trim_search.inc

* taken from a transient, since an operating point that fails falls back on one silently
tran 10n 4u
let idd = -i(vsupply)
meas tran idd_mean avg idd from=2u to=4u
let idd_ma = idd_mean*1e3
print idd_ma
.endc
.end
