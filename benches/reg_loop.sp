* reg_loop: regulator loop gain with the filter as its load, Tian's two-run probe

.include ../circuits/gm_tune.spice

vsupply vdd 0 {vdd}
rref rref_p rref_n 5.0k
xtune rref_p rref_n vref vcm vreg vq vdd 0 gm_tune
xreg vref_hold vreg vdd 0 ldo
xqbias vreg vq vdd 0 q_bias

* The tuning loop sets the operating point, and the ideal L and C hold vref
* still for ac. Without them the measured gain would also hold the tuning
* loop: it falls to nothing at dc and peaks near 1 MHz, and a phase margin
* read from it says little about the regulator.
lhold vref vref_hold 1meg
chold vref_hold 0 1

* the filter as the load
.include ladder_load.inc

.nodeset v(vref)=0.3 v(vreg)=1.0

* probe across the feedback resistor into the amplifier gate
vprobe xreg.fb_in xreg.fb dc 0 ac 0
iprobe 0 xreg.fb dc 0 ac 0

.control
op
let vreg_v = v(vreg)
let iload_ma = -1e3*i(vsupply)
if vreg_v < 0.8 or vreg_v > 1.4
  echo "reg_loop: no regulated operating point, vreg = $&vreg_v"
  quit 1
end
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

* continuous phase, referred so that it starts in (-180, 180]
let tph = 180/pi*cph(t)
let start = tph[0]
let tph = tph - 360*floor((start + 180)/360)

let ugf = 0
meas ac ugf when tdb=0 fall=1
if ugf = 0
  echo "reg_loop: the loop gain never falls through 0 dB"
  quit 1
end
meas ac phase_ugf find tph at=ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
print pm_deg ugf_mhz

* gain margin where the phase first reaches -180 deg
let f180 = 0
meas ac f180 when tph=-180 fall=1
if f180 = 0
  echo "reg_loop: the phase never reaches -180 deg below 1 GHz"
  quit 1
end
meas ac gain180 find tdb at=f180
let gain_margin_db = -gain180
let f180_mhz = f180/1e6
print gain_margin_db f180_mhz
.endc
.end
