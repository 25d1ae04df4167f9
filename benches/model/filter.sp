* model filter: transistor filter's AC at the codes of the trim search
.include %{header}
.include %{netlist}
.include %{root}/benches/filter_top.inc

vsupply vdd 0 {vdd}
vsip sip 0 0
vsin sin 0 0
vsqp sqp 0 0
vsqn sqn 0 0

.control
set num_threads=1
op
let vreg_v = v(xdut.vreg)
print vreg_v
.include %{root}/benches/trim_search.inc
.endc
.end
