* reg_loop: regulator loop gain with the filter as its load, Tian's two-run probe

.include ../circuits/gm_tune.spice

vsupply vdd 0 {vdd}
rref rref_p rref_n 5.0k
xtune rref_p rref_n vref vcm vreg vdd 0 gm_tune
xreg vref vreg vdd 0 ldo

* the filter as the load
.include ladder_load.inc

* probe across the feedback resistor into the amplifier gate
vprobe xreg.fb_in xreg.fb dc 0 ac 0
iprobe 0 xreg.fb dc 0 ac 0

.control
op
let vreg_v = v(vreg)
let iload_ma = -1e3*i(vsupply)
print vreg_v iload_ma

* voltage injection, then current injection
alter vprobe acmag = 1
ac dec 40 1k 1g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g

* T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -ac1.v(xreg.fb)/ac1.v(xreg.fb_in)
let ti = (1 + i(vprobe))/(-i(vprobe))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase_ugf find tph at=ugf

* phase folded into (-360, 0] before the margin is taken
let lag = phase_ugf - 360*(phase_ugf gt 0)
let pm_deg = 180 + lag
let ugf_mhz = ugf/1e6
print pm_deg ugf_mhz
.endc
.end
