* tune_start: gm_tune and ldo from a 10 us supply ramp, every node from 0 V

.include ../circuits/gm_tune.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
rref rref_p rref_n 5k
xtune rref_p rref_n vref vcm vreg vq vdd 0 gm_tune
xreg vref vreg vdd 0 ldo
xqbias vreg vq vdd 0 q_bias

* the filter as the regulator's load (trim code 0, quiet inputs)
.include ladder_load.inc

* g meter: a copy of the replica at the same vreg and vcm, outputs held at vcm
emeter_vreg meter_vreg 0 vreg 0 1
emeter_vq meter_vq 0 vq 0 1
emeter_vcm meter_vcm 0 vcm 0 1
vmeter_ip meter_ip meter_vcm dc 5m
vmeter_in meter_in meter_vcm dc -5m
vmeter_op meter_op meter_vcm dc 0
vmeter_on meter_on meter_vcm dc 0
xmeter meter_ip meter_in meter_op meter_on meter_vreg meter_vq 0 nauta_gm size=2

.control
save vreg vmeter_op#branch vmeter_on#branch

* nominal
tran 20n 60u uic
meas tran vreg_final_v avg v(vreg) from=55u to=60u
meas tran vreg_ripple pp v(vreg) from=55u to=60u
if vreg_ripple > 2e-3*vreg_final_v
  echo "tune_start: vreg still moving at 60 us"
  quit 1
end
let vreg_error = abs(v(vreg) - vreg_final_v)/vreg_final_v
let t_settle = -1
meas tran t_settle when vreg_error=0.01 cross=last
if t_settle < 0
  echo "tune_start: no settling time found"
  quit 1
end
let g_meter = (i(vmeter_op) - i(vmeter_on))/20m
meas tran g_final avg g_meter from=55u to=60u
let t_settle_us = t_settle/1u
let g_error_pct = 100*(g_final*5k - 1)
print t_settle_us vreg_final_v g_error_pct

* Offset of the integrator's input pair, 3 mV of either sign on one device
* (ten times its sigma), applied here so that the product carries no knob.
foreach offset 3m -3m
  alter @n.xtune.xm1.nsg13_hv_pmos[delvto] = $offset
  tran 20n 60u uic
  meas tran vreg_end avg v(vreg) from=55u to=60u
  meas tran vreg_end_ripple pp v(vreg) from=55u to=60u
  if vreg_end_ripple > 2e-3*vreg_end
    echo "tune_start: vreg still moving at 60 us with $offset of offset"
    quit 1
  end
  let vreg_error = abs(v(vreg) - vreg_end)/vreg_end
  let t_settle = -1
  meas tran t_settle when vreg_error=0.01 cross=last
  if t_settle < 0
    echo "tune_start: no settling time found with $offset of offset"
    quit 1
  end
  let t_settle_us = t_settle/1u
  let vreg_offset_v = vreg_end
  print t_settle_us vreg_offset_v
end
.endc
.end
