* gm_cell: unit nauta_gm, net differential output conductance at g = 100 uS

vsupply vdd 0 {vdd}
vreg vreg 0 1.02
xqbias vreg vq vdd 0 q_bias

* input common mode from a copy of the cell's diodes
xcmn vcm vcm 0 0 sg13_lv_nmos w=2.25u l=2.4u
xcmp vcm vcm vreg vreg sg13_lv_pmos w=3.36u l=1u
ecm icm 0 vcm 0 1
vip inp icm dc 0 ac 0.5
vin inn icm dc 0 ac 0.5 180
vop outp icm dc 0 ac 0
von outn icm dc 0 ac 0
x1 inp inn outp outn vreg vq 0 nauta_gm size=1

.control
* the tuning loop holds g, so find the vreg that gives 100 uS (secant, four steps)
set supply_a = 0.95
set supply_b = 1.10
alter vreg dc = $supply_a
ac lin 1 1meg 1meg
let g_a = real(i(vop)-i(von))/2
set gm_a = "$&g_a"
foreach pass 1 2 3 4
  alter vreg dc = $supply_b
  ac lin 1 1meg 1meg
  let g_b = real(i(vop)-i(von))/2
  let supply_next = $supply_b + (100e-6 - g_b)*($supply_b - $supply_a)/(g_b - $gm_a)
  set supply_a = $supply_b
  set gm_a = "$&g_b"
  set supply_b = "$&supply_next"
end
alter vreg dc = $supply_b
ac lin 1 1meg 1meg
let gm_unit = real(i(vop)-i(von))/2
set gm_keep = "$&gm_unit"
op
let vq_drop_mv = 1e3*(v(vq) - v(vreg))
set vq_keep = "$&vq_drop_mv"

* q_bias must be running, or the wells sit on vreg
if vq_drop_mv < 5
  echo "gm_cell: q_bias gives only $&vq_drop_mv mV above vreg"
  quit 1
end

* output side driven, input held at the common mode
alter vip ac = 0
alter vin ac = 0
alter vop ac = 0.5
alter von ac = -0.5
ac lin 1 1meg 1meg
let gout = real(i(von)-i(vop))/2
let gout_pct = 100*gout/$gm_keep
let gm_us = $gm_keep*1e6
let vreg_v = $supply_b
let vq_drop_mv = $vq_keep
print vreg_v gm_us gout_pct vq_drop_mv
.endc
.end
