* clamp: gm_tune and ldo with Rref shorted, so the integrator winds up to its clamp

.include ../circuits/gm_tune.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
vshort rref_p rref_n dc 0
xtune rref_p rref_n vref vcm vreg vq vdd 0 gm_tune
xreg vref vreg vdd 0 ldo
xqbias vreg vq vdd 0 q_bias

* the filter as the regulator's load (trim code 0, quiet inputs)
.include ladder_load.inc

.control
save vreg vref
tran 20n 60u uic
meas tran vreg_short_v avg v(vreg) from=55u to=60u
meas tran vreg_peak_v max v(vreg)
meas tran vref_short_v avg v(vref) from=55u to=60u
print vreg_short_v vreg_peak_v vref_short_v
.endc
.end
