* tune_margin: saturation margin of gm_tune's amplifying devices at the loop's operating point

.include ../circuits/gm_tune.spice

vsupply vdd 0 {vdd}
rref rref_p rref_n 5k
xtune rref_p rref_n vref vcm vreg vq vdd 0 gm_tune
xreg vref vreg vdd 0 ldo
xqbias vreg vq vdd 0 q_bias

* the filter as the regulator's load (trim code 0, quiet inputs)
.include ladder_load.inc

.nodeset v(vref)=0.3 v(vreg)=1.0

.control
op
let vreg_op_v = v(vreg)
if vreg_op_v < 0.8 or vreg_op_v > 1.4
  echo "tune_margin: loop did not settle, vreg = $&vreg_op_v"
  quit 1
end
let dv_mv = 1000*(v(xtune.in_p) - v(xtune.in_n))

* Vds less PSP's own Vdsat (vdss) in mV, magnitudes for the PMOS. The devices
* are the bias core (xnb1, xnb2, xpb1, xpb2), dV (xpdv, xndv), the integrator's
* tail and pair (xtail, xm1, xm2), mirror (xm3, xm4) and second stage (xm6,
* xpull), and all twelve of the replica. The start-up and the clamp are left
* out, because they are off in normal operation, and so are the vcm diodes.
* A failed reading would leave the last value in place, so each one starts
* from an impossible value and is checked.
let tune_margin_mv = 1e6
set worst = none
foreach dev xnb1 xnb2 xndv xm3 xm4 xm6
  let vds = -99
  let vds = @n.xtune.{$dev}.nsg13_hv_nmos[vds]
  let vdsat = @n.xtune.{$dev}.nsg13_hv_nmos[vdss]
  if vds = -99
    echo "tune_margin: no reading for $dev"
    quit 1
  end
  let margin = 1000*(vds - vdsat)
  if margin < tune_margin_mv
    let tune_margin_mv = margin
    set worst = $dev
  end
end
foreach dev xpb1 xpb2 xpdv xtail xm1 xm2 xpull
  let vds = -99
  let vds = @n.xtune.{$dev}.nsg13_hv_pmos[vds]
  let vdsat = @n.xtune.{$dev}.nsg13_hv_pmos[vdss]
  if vds = -99
    echo "tune_margin: no reading for $dev"
    quit 1
  end
  let margin = 1000*(abs(vds) - abs(vdsat))
  if margin < tune_margin_mv
    let tune_margin_mv = margin
    set worst = $dev
  end
end

* replica
let replica_margin_mv = 1e6
set worst_replica = none
foreach dev xn1 xn2 xn3 xn4 xn5 xn6
  let vds = -99
  let vds = @n.xtune.xreplica.{$dev}.nsg13_lv_nmos[vds]
  let vdsat = @n.xtune.xreplica.{$dev}.nsg13_lv_nmos[vdss]
  if vds = -99
    echo "tune_margin: no reading for xreplica.$dev"
    quit 1
  end
  let margin = 1000*(vds - vdsat)
  if margin < replica_margin_mv
    let replica_margin_mv = margin
    set worst_replica = $dev
  end
end
foreach dev xp1 xp2 xp3 xp4 xp5 xp6
  let vds = -99
  let vds = @n.xtune.xreplica.{$dev}.nsg13_lv_pmos[vds]
  let vdsat = @n.xtune.xreplica.{$dev}.nsg13_lv_pmos[vdss]
  if vds = -99
    echo "tune_margin: no reading for xreplica.$dev"
    quit 1
  end
  let margin = 1000*(abs(vds) - abs(vdsat))
  if margin < replica_margin_mv
    let replica_margin_mv = margin
    set worst_replica = $dev
  end
end
print dv_mv replica_margin_mv tune_margin_mv
echo "tune_margin: smallest at xtune.$worst, in the replica at xtune.xreplica.$worst_replica"
.endc
.end
