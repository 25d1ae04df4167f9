* func: the whole circuit from a 10 us supply ramp, a +20 MHz then a -20 MHz complex tone
.include filter_top.inc

* flat at vdd for the trim search, then turned into the ramp
vsupply vdd 0 pwl(0 {vdd} 1 {vdd})

* I carries cos, Q carries +sin up to 31.5 us and -sin after it
* Tones start at 30 us, after vreg has settled. 50 mV a pin, 100 mV differential.
.param t_on=30u t_flip=31.5u
bsip sip 0 v = 0.05*(time >= t_on)*cos(2*pi*20e6*(time - t_on))
bsin sin 0 v = -0.05*(time >= t_on)*cos(2*pi*20e6*(time - t_on))
bsqp sqp 0 v = 0.05*(time >= t_on)*(time < t_flip ? 1 : -1)*sin(2*pi*20e6*(time - t_on))
bsqn sqn 0 v = -0.05*(time >= t_on)*(time < t_flip ? 1 : -1)*sin(2*pi*20e6*(time - t_on))

.control
op
let vdd_now = v(vdd)
set vdd_level = "$&vdd_now"
.include trim_search.inc

* windows: +20 MHz from 30.5 to 31.5 us, -20 MHz from 32 to 33 us (20 periods each)
echo "30.5e-6 31.5e-6 32e-6 33e-6" > func_windows.txt
alter @vsupply[pwl] = [ 0 0 10e-6 $vdd_level ]
save out_ip out_in out_qp out_qn xdut.vreg
tran 1n 33u
let yi = v(out_ip)-v(out_in)
let yq = v(out_qp)-v(out_qn)
let vreg = v(xdut.vreg)
wrdata func.txt yi yq vreg
.endc
.end
