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

* integrate the spectrum here: ngspice's own onoise_total turns to nan at
* ff 125 C, where some source's density is exactly zero at a point
setplot previous
let density_sq = onoise_spectrum*onoise_spectrum
let area = integ(density_sq)
let vn_out_uv = sqrt(area[length(area)-1])*1e6
print vn_out_uv

* the density, for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
.endc
.end
