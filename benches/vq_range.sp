* vq_range: q_bias with the tuning loop, regulator and filter load through power-up, a dip and Rref faults

.include ../circuits/gm_tune.spice

* 10 us ramp, then a dip to 1.2 V and back within 100 ns at 30 us
vsupply vdd 0 pwl(0 0 10u {vdd} 30u {vdd} 30.05u 1.2 30.1u {vdd})
rref rref_p rref_n 5k
xtune rref_p rref_n vref vcm vreg vq vdd 0 gm_tune
xreg vref vreg vdd 0 ldo
xqbias vreg vq vdd 0 q_bias

* the filter as the regulator's load (trim code 0, quiet inputs)
.include ladder_load.inc

* a second regulator with vref stuck high, so its vreg sits at the clamp
vref_stuck vsrc_stuck 0 0.6
rref_stuck vsrc_stuck vref_stuck 100k
xreg_stuck vref_stuck vreg_stuck vdd 0 ldo
xqbias_stuck vreg_stuck vq_stuck vdd 0 q_bias
rload_stuck vreg_stuck 0 1k
cload_stuck vreg_stuck 0 20p
xwell_stuck vq_stuck 0 cparasitic c=2p

.control
save vreg vq vreg_stuck vq_stuck
set cases = ( 5k 1m 1g )
foreach value $cases
  alter rref resistance = $value
  tran 20n 45u uic
  let drop = v(vq) - v(vreg)
  meas tran vq_peak_v max v(vq)
  meas tran vq_drop_min_v min drop
  meas tran vq_drop_final_v avg drop from=40u to=45u
  meas tran vreg_final_v avg v(vreg) from=40u to=45u
  print vq_peak_v vq_drop_min_v vq_drop_final_v vreg_final_v
end

* vreg at its clamp, from the last run
let drop_stuck = v(vq_stuck) - v(vreg_stuck)
meas tran vq_peak_v max v(vq_stuck)
meas tran vq_drop_min_v min drop_stuck
meas tran vreg_peak_v max v(vreg_stuck)
print vq_peak_v vq_drop_min_v vreg_peak_v
.endc
.end
