* noise: output noise of the I output from 10 to 30 MHz, nearest trim code
.include filter_top.inc

vsupply vdd 0 {vdd}
vsip sip 0 0
vsin sin 0 0
vsqp sqp 0 0
vsqn sqn 0 0

.control
op
.include trim_search.inc

noise v(out_ip,out_in) vaip lin 201 10meg 30meg
let vn_out_uv = onoise_total*1e6
print vn_out_uv
.endc
.end
