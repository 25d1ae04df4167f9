* ldo_dropout: vdd - vreg with the loop asking for more than vdd, 4 mA

vdd vdd 0 {vdd}
vrefs vrefs 0 0.6
rref vrefs vref 100k
xldo vref vreg vdd 0 ldo
iload vreg 0 4m
cload vreg 0 20p

* The clamp level (1.50 V at ss -40 C) sits below vdd, so clamp_ref is held
* at 0.6 V here. Otherwise the bench would read the clamp and not the dropout.
vunclamp xldo.clamp_ref 0 0.6

.control
op
let dropout_v = v(vdd) - v(vreg)
let pass_gate_v = v(xldo.gate)
print dropout_v pass_gate_v
.endc
.end
