* cell_cap: unit nauta_gm input and output capacitance at g = 100 uS

vsupply vdd 0 {vdd}
vreg vreg 0 1.02
xqbias vreg vq vdd 0 q_bias
xcmn vcm vcm 0 0 sg13_lv_nmos w=2.25u l=2.4u
xcmp vcm vcm vreg vreg sg13_lv_pmos w=3.36u l=1u
ecm icm 0 vcm 0 1
vip inp icm dc 0 ac 0.5
vin inn icm dc 0 ac 0.5 180
vop outp icm dc 0 ac 0
von outn icm dc 0 ac 0
x1 inp inn outp outn vreg vq 0 nauta_gm size=1

.control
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
ac lin 1 20meg 20meg
let c_in = -imag(i(vip)-i(vin))/2/(2*pi*20e6)*1e15
set c_in_keep = "$&c_in"
alter vip ac = 0
alter vin ac = 0
alter vop ac = 0.5
alter von ac = -0.5
ac lin 1 20meg 20meg
let c_out_ff = -imag(i(vop)-i(von))/2/(2*pi*20e6)*1e15
let vreg_v = $supply_b
let c_in_ff = $c_in_keep
print vreg_v c_in_ff c_out_ff
.endc
.end
