* q_start: q_bias start-up from a 10 us supply ramp, every node from 0 V

* vreg follows the ramp to the corner's own operating vreg, as the regulator makes it
vsupply vdd 0 pwl(0 0 10u {vdd})
vreg vreg 0 pwl(0 0 10u 1.02)
xqbias vreg vq vdd 0 q_bias

* wells of the 52 unit cells and their wiring
xwell vq 0 cparasitic c=2p

* a unit cell on its own supply, only to find the operating vreg
vcell cell_supply 0 1.02
xcmn vcm vcm 0 0 sg13_lv_nmos w=2.25u l=2.4u
xcmp vcm vcm cell_supply cell_supply sg13_lv_pmos w=3.36u l=1u
ecm icm 0 vcm 0 1
vip inp icm dc 0 ac 0.5
vin inn icm dc 0 ac 0.5 180
vop outp icm dc 0 ac 0
von outn icm dc 0 ac 0
x1 inp inn outp outn cell_supply cell_supply 0 nauta_gm size=1

.control
* vreg for g = 100 uS, as the tuning loop holds it (secant, four steps)
set supply_a = 0.95
set supply_b = 1.10
alter vcell dc = $supply_a
ac lin 1 1meg 1meg
let g_a = real(i(vop)-i(von))/2
set gm_a = "$&g_a"
foreach pass 1 2 3 4
  alter vcell dc = $supply_b
  ac lin 1 1meg 1meg
  let g_b = real(i(vop)-i(von))/2
  let supply_next = $supply_b + (100e-6 - g_b)*($supply_b - $supply_a)/(g_b - $gm_a)
  set supply_a = $supply_b
  set gm_a = "$&g_b"
  set supply_b = "$&supply_next"
end
let vreg_target = $supply_b
if vreg_target < 0.7 or vreg_target > 1.4
  echo "q_start: no vreg for 100 uS, $&vreg_target"
  quit 1
end
alter @vreg[pwl] = [ 0 0 10u $supply_b ]

save vq vreg
tran 10n 40u uic
let drop = v(vq) - v(vreg)
meas tran vreg_end find v(vreg) at=39u
meas tran drop_final avg drop from=35u to=40u
let vreg_target = $supply_b
if abs(vreg_end - vreg_target) > 1m
  echo "q_start: vreg ramps to $&vreg_end, not $&vreg_target"
  quit 1
end
if drop_final < 0.02
  echo "q_start: q_bias did not start"
  quit 1
end
let drop_error = abs(drop - drop_final)
meas tran t_settle when drop_error=2m cross=last
let t_settle_us = t_settle*1e6
let vq_drop_final_mv = drop_final*1e3
print t_settle_us vq_drop_final_mv
.endc
.end
