* q_bias_op: well bias drop at the corner's own vreg, its change with vreg, saturation margins and supply current

vsupply vdd 0 {vdd}
vreg vreg 0 1.02
xqbias vreg vq vdd 0 q_bias

* unit cell with its wells on vq, input common mode from a copy of its diodes
xcmn vcm vcm 0 0 sg13_lv_nmos w=2.25u l=2.4u
xcmp vcm vcm vreg vreg sg13_lv_pmos w=3.36u l=1u
ecm icm 0 vcm 0 1
vip inp icm dc 0 ac 0.5
vin inn icm dc 0 ac 0.5 180
vop outp icm dc 0 ac 0
von outn icm dc 0 ac 0
x1 inp inn outp outn vreg vq 0 nauta_gm size=1

* Devices checked: the three threshold loops (PMOS xmpr xmpf, NMOS xmnr xmnf,
* Vbe xmbe xmbr), their mirrors and copies into the sum node (xmpd xmpm xmps,
* xmnd xmnm xmnc, xmbd xmbm xmbc) and the output mirror xmod xmoo. The start-up
* devices are off in operation, and the knee level's bandgap loop and the
* limiter set only the knee, which vq_range judges, so none of them is listed.
.control
* vreg for g = 100 uS, as the tuning loop holds it (secant, four steps)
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
let vreg_v = $supply_b
if vreg_v < 0.7 or vreg_v > 1.4
  echo "q_bias_op: no vreg for 100 uS, $&vreg_v"
  quit 1
end
let vreg_low = vreg_v - 0.05
let vreg_high = vreg_v + 0.05
set vreg_low = "$&vreg_low"
set vreg_high = "$&vreg_high"

* Vectors go with the plot of each analysis, so the drops are kept as variables.
alter vreg dc = $vreg_low
op
let drop = 1e3*(v(vq) - v(vreg))
set drop_low = "$&drop"
alter vreg dc = $vreg_high
op
let drop = 1e3*(v(vq) - v(vreg))
set drop_high = "$&drop"

* the operating point, last, for the margins below
alter vreg dc = $supply_b
op
let vreg_v = $supply_b
let drop_mv = 1e3*(v(vq) - v(vreg))
let drop_low_mv = $drop_low
let drop_high_mv = $drop_high
let idd_ua = -1e6*i(vsupply)
if drop_mv < 5
  echo "q_bias_op: q_bias gives only $&drop_mv mV above vreg"
  quit 1
end
let change_low = abs(drop_low_mv - drop_mv)
let change_high = abs(drop_high_mv - drop_mv)
let change_span = abs(drop_high_mv - drop_low_mv)
let drop_change_mv = max(change_low, max(change_high, change_span))

* A device missing from the netlist would leave the last reading in place, so
* each reading starts from an impossible value and is checked.
let q_margin_mv = 1e6
set worst = none
foreach dev xmpd xmpm xmps xmnr xmnf xmnc xmbe xmbr
  let vds = -99
  let vds = @n.xqbias.{$dev}.nsg13_lv_nmos[vds]
  let vdsat = @n.xqbias.{$dev}.nsg13_lv_nmos[vdss]
  if vds = -99
    echo "q_bias_op: no reading for $dev"
    quit 1
  end
  let margin = 1e3*(vds - vdsat)
  echo "margin $dev $&margin mV, vds $&vds, vdsat $&vdsat"
  if margin < q_margin_mv
    let q_margin_mv = margin
    set worst = $dev
  end
end
foreach dev xmpr xmpf xmnd xmnm xmbd xmbm xmbc
  let vds = -99
  let vds = @n.xqbias.{$dev}.nsg13_lv_pmos[vds]
  let vdsat = @n.xqbias.{$dev}.nsg13_lv_pmos[vdss]
  if vds = -99
    echo "q_bias_op: no reading for $dev"
    quit 1
  end
  let margin = 1e3*(abs(vds) - abs(vdsat))
  echo "margin $dev $&margin mV, vds $&vds, vdsat $&vdsat"
  if margin < q_margin_mv
    let q_margin_mv = margin
    set worst = $dev
  end
end
foreach dev xmod xmoo
  let vds = -99
  let vds = @n.xqbias.{$dev}.nsg13_hv_pmos[vds]
  let vdsat = @n.xqbias.{$dev}.nsg13_hv_pmos[vdss]
  if vds = -99
    echo "q_bias_op: no reading for $dev"
    quit 1
  end
  let margin = 1e3*(abs(vds) - abs(vdsat))
  echo "margin $dev $&margin mV, vds $&vds, vdsat $&vdsat"
  if margin < q_margin_mv
    let q_margin_mv = margin
    set worst = $dev
  end
end

print vreg_v drop_mv drop_low_mv drop_high_mv drop_change_mv q_margin_mv idd_ua
echo "q_margin_device $worst"
.endc
.end
