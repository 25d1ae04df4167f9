* ldo_margin: smallest Vds - Vdsat over the regulator's amplifying devices

.include ../circuits/gm_tune.spice

vsupply vdd 0 {vdd}
rref rref_p rref_n 5.0k
xtune rref_p rref_n vref vcm vreg vq vdd 0 gm_tune
xreg vref vreg vdd 0 ldo
xqbias vreg vq vdd 0 q_bias

* the filter as the load
.include ladder_load.inc

.nodeset v(vref)=0.3 v(vreg)=1.0

* Devices checked: input pair xm1a xm1b xm2 and its tail xmt, folding sinks
* xmf1 xmf2, cascodes xmc1 xmc2, mirror load xml1 xml2, second stage xms and
* its sink xmg, the bias (beta multiplier, cascode and sink bias, clamp
* reference) and the clamp comparator's tail xmct, whose current sets the
* clamp's delay. The comparator's pair and loads only switch, and the start-up
* devices are switches. The pass device is left out because it is meant to
* leave saturation near dropout, which the ldo_dropout row covers. At ss,
* 125 C and 1.62 V it carries 4.4 mA at the triode edge (Vds within 1 mV of
* Vdsat), and reg_loop there keeps its crossover and phase margin.
.control
op
let vreg_v = v(vreg)
if vreg_v < 0.8 or vreg_v > 1.4
  echo "ldo_margin: no regulated operating point, vreg = $&vreg_v"
  quit 1
end

* A device missing from the netlist would leave the last reading in place, so
* each reading starts from an impossible value and is checked.
let ldo_margin_mv = 1e6
set worst = none
foreach dev xmf1 xmf2 xmc1 xmc2 xmg xmb1 xmb2 xmcb2 xmfd xmr2
  let vds = -99
  let vds = @n.xreg.{$dev}.nsg13_hv_nmos[vds]
  let vdsat = @n.xreg.{$dev}.nsg13_hv_nmos[vdss]
  if vds = -99
    echo "ldo_margin: no reading for $dev"
    quit 1
  end
  let margin = 1e3*(vds - vdsat)
  echo "margin $dev $&margin mV, vds $&vds, vdsat $&vdsat"
  if margin < ldo_margin_mv
    let ldo_margin_mv = margin
    set worst = $dev
  end
end
foreach dev xm1a xm1b xm2 xmt xml1 xml2 xms xmb3 xmb4 xmcb1 xmfp xmr1 xmct
  let vds = -99
  let vds = @n.xreg.{$dev}.nsg13_hv_pmos[vds]
  let vdsat = @n.xreg.{$dev}.nsg13_hv_pmos[vdss]
  if vds = -99
    echo "ldo_margin: no reading for $dev"
    quit 1
  end
  let margin = 1e3*(abs(vds) - abs(vdsat))
  echo "margin $dev $&margin mV, vds $&vds, vdsat $&vdsat"
  if margin < ldo_margin_mv
    let ldo_margin_mv = margin
    set worst = $dev
  end
end

print vreg_v ldo_margin_mv
echo "ldo_margin_device $worst"
.endc
.end
