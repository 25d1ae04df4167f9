* tune_loop: gm_tune and ldo loop gain, two-run probe at the regulator input

.include ../circuits/gm_tune.spice

vsupply vdd 0 {vdd}
rref rref_p rref_n 5k
xtune rref_p rref_n vref vcm vreg vq vdd 0 gm_tune

* loop probe: series voltage and shunt current where vref enters the ldo
vprobe vref_ldo vref dc 0 ac 1
iprobe 0 vref dc 0 ac 0
xreg vref_ldo vreg vdd 0 ldo
xqbias vreg vq vdd 0 q_bias

* the filter as the regulator's load (trim code 0, quiet inputs)
.include ladder_load.inc

.nodeset v(vref)=0.3 v(vreg)=1.0

.control
op
let vreg_op_v = v(vreg)
let vref_op_v = v(vref)
let vcm_op_v = v(vcm)
if vreg_op_v < 0.8 or vreg_op_v > 1.4
  echo "tune_loop: loop did not settle, vreg = $&vreg_op_v"
  quit 1
end
print vreg_op_v vref_op_v vcm_op_v

save vref vref_ldo vprobe#branch
ac dec 20 100 100meg
let tv = -v(vref)/v(vref_ldo)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 100 100meg

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), with Ti written out in the probe current
let iy = i(vprobe)
let t = (ac1.tv*(1 + iy) + iy)/(1 - iy - ac1.tv*iy)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase_ugf find tph at=ugf
let pm_deg = 180 + phase_ugf
let ugf_khz = ugf/1e3
print pm_deg ugf_khz
.endc
.end
