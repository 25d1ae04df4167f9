* q_start: q_bias start-up from a 10 us supply ramp, every node from 0 V

* vreg follows the ramp to its tuned value, as the regulator makes it
vsupply vdd 0 pwl(0 0 10u {vdd})
vreg vreg 0 pwl(0 0 10u 1.02)
xqbias vreg vq vdd 0 q_bias

* wells of the 52 unit cells and their wiring
xwell vq 0 cparasitic c=2p

.control
save vq vreg
tran 10n 40u uic
let drop = v(vq) - v(vreg)
meas tran drop_final avg drop from=35u to=40u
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
