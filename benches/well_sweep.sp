* well_sweep: unit nauta_gm output conductance against the well bias of the cancelling PMOS

vreg vreg 0 1.02
vwell vq vreg dc 0
xcmn vcm vcm 0 0 sg13_lv_nmos w=2.25u l=2.4u
xcmp vcm vcm vreg vreg sg13_lv_pmos w=3.36u l=1u
ecm icm 0 vcm 0 1
vip inp icm dc 0 ac 0.5
vin inn icm dc 0 ac 0.5 180
vop outp icm dc 0 ac 0
von outn icm dc 0 ac 0
x1 inp inn outp outn vreg vq 0 nauta_gm size=1

.control
* vreg for g = 100 uS, with the wells on vreg (g does not see them)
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
let vreg_v = $supply_b
print vreg_v

* output side driven, wells stepped above vreg
alter vip ac = 0
alter vin ac = 0
alter vop ac = 0.5
alter von ac = -0.5
foreach bias 0 25 50 75 100 125 150
  alter vwell dc = $bias*1e-3
  ac lin 1 1meg 1meg
  let gout_pct_{$bias}mv = 100*real(i(von)-i(vop))/2/$gm_keep
  print gout_pct_{$bias}mv
end
.endc
.end
