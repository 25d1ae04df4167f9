* gm_match: unit nauta_gm at a fixed vreg, one mismatch draw a run

* 1.0159 V gives 100 uS at tt without mismatch (gm_cell)
vsupply vdd 0 {vdd}
vreg vreg 0 1.0159
xqbias vreg vq vdd 0 q_bias
xcmn vcm vcm 0 0 sg13_lv_nmos w=2.25u l=2.4u
xcmp vcm vcm vreg vreg sg13_lv_pmos w=3.36u l=1u
ecm icm 0 vcm 0 1
vip inp icm dc 0 ac 0.5
vin inn icm dc 0 ac -0.5
vop outp icm dc 0 ac 0
von outn icm dc 0 ac 0
x1 inp inn outp outn vreg vq 0 nauta_gm size=1

.control
op
let vq_drop_mv = 1e3*(v(vq) - v(vreg))
if vq_drop_mv < 5
  echo "gm_match: q_bias gives only $&vq_drop_mv mV above vreg"
  quit 1
end

ac lin 1 1meg 1meg
let gm_unit = real(i(vop)-i(von))/2
set gm_keep = "$&gm_unit"
alter vip ac = 0
alter vin ac = 0
alter vop ac = 0.5
alter von ac = -0.5
ac lin 1 1meg 1meg
let gout = real(i(von)-i(vop))/2
let gout_pct = 100*gout/$gm_keep
let gm_us = $gm_keep*1e6
print gm_us gout_pct
.endc
.end
