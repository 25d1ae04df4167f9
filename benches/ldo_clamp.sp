* ldo_clamp: vreg peak through power-up and a supply dip, normal and stuck-high vref

* filter stand-in at its lightest load
.subckt filter_load vreg vss
rload vreg vss 1k
cload vreg vss 20p
.ends filter_load

* 10 us ramp, then a dip to 1.2 V and back within 100 ns at 30 us
vdd vdd 0 pwl(0 0 10u {vdd} 30u {vdd} 30.05u 1.2 30.1u {vdd})

* normal reference, reference at its upper clamp, reference stuck high
vref_normal vsrc_normal 0 0.32
rref_normal vsrc_normal vref_normal 100k
vref_upper vsrc_upper 0 0.45
rref_upper vsrc_upper vref_upper 100k
vref_stuck vsrc_stuck 0 0.6
rref_stuck vsrc_stuck vref_stuck 100k

xnormal vref_normal vreg_normal vdd 0 ldo
xupper vref_upper vreg_upper vdd 0 ldo
xstuck vref_stuck vreg_stuck vdd 0 ldo
xload_normal vreg_normal 0 filter_load
xload_upper vreg_upper 0 filter_load
xload_stuck vreg_stuck 0 filter_load

.control
save v(vreg_normal) v(vreg_upper) v(vreg_stuck) v(xnormal.nbias)
tran 5n 32u

* start-up: bias running and vreg within 1% of its value before the dip
meas tran nbias_v find v(xnormal.nbias) at=29.9u
meas tran vreg_settled find v(vreg_normal) at=29.9u
let band = 0.01*vreg_settled
let vreg_error = abs(v(vreg_normal) - vreg_settled)
meas tran startup_s when vreg_error=band fall=last from=0 to=29.9u
let startup_us = startup_s*1e6
print nbias_v startup_us

meas tran peak_normal max v(vreg_normal)
meas tran peak_upper max v(vreg_upper)
meas tran peak_stuck max v(vreg_stuck)
meas tran final_normal find v(vreg_normal) at=32u
meas tran final_upper find v(vreg_upper) at=32u
meas tran final_stuck find v(vreg_stuck) at=32u
let vreg_peak_v = peak_normal
let vreg_final_v = final_normal
print vreg_peak_v vreg_final_v
let vreg_peak_v = peak_upper
let vreg_final_v = final_upper
print vreg_peak_v vreg_final_v
let vreg_peak_v = peak_stuck
let vreg_final_v = final_stuck
print vreg_peak_v vreg_final_v
.endc
.end
