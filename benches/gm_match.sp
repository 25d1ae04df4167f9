* gm_match: unit nauta_gm at a fixed vreg, one mismatch draw a run

* 1.0144 V gives 100 uS at tt without mismatch (gm_cell)
vreg vreg 0 1.0144
xcmn vcm vcm 0 0 sg13_lv_nmos w=1.5u l=1.6u
xcmp vcm vcm vreg vreg sg13_lv_pmos w=3.36u l=1u
ecm icm 0 vcm 0 1
vip inp icm dc 0 ac 0.5
vin inn icm dc 0 ac -0.5
vop outp icm dc 0 ac 0
von outn icm dc 0 ac 0
x1 inp inn outp outn vreg vreg 0 nauta_gm size=1

.control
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
