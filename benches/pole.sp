* pole: the pole pair alone, its complex pole with g set by the tuning loop, trim code 8

.include ../circuits/nauta_gm.spice
.include ../circuits/gm_tune.spice
.include ../circuits/ldo.spice
.include ../circuits/q_bias.spice

vsupply vdd 0 {vdd}
rref rref_p rref_n 5k
xtune rref_p rref_n vref vcm vreg vq vdd 0 gm_tune
xreg vref vreg vdd 0 ldo
xqbias vreg vq vdd 0 q_bias
.nodeset v(vref)=0.3 v(vreg)=1.0

* code 8
vt3 t3 0 {dvdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* two copies, one driven at +f and one at -f by complex currents (Q 90 deg behind I for +f).
* Ideal current sources and no ADC load: the row is the pole pair's own pole,
* set by its cells and arrays alone, as it sits inside the ladder between other
* cells' outputs; the mixer's 500 Ohm and the 2 pF loads are in the filter benches.
xplus pip pin pqp pqn t0 t1 t2 t3 vreg vq 0 pole_pair
iplip 0 pip dc 0 ac 0.5u
iplin 0 pin dc 0 ac 0.5u 180
iplqp 0 pqp dc 0 ac 0.5u -90
iplqn 0 pqn dc 0 ac 0.5u 90
xminus mip min mqp mqn t0 t1 t2 t3 vreg vq 0 pole_pair
imiip 0 mip dc 0 ac 0.5u
imiin 0 min dc 0 ac 0.5u 180
imiqp 0 mqp dc 0 ac 0.5u 90
imiqn 0 mqn dc 0 ac 0.5u -90

.control
op
let vreg_v = v(vreg)
if vreg_v < 0.8 or vreg_v > 1.4
  echo "pole: loop did not settle, vreg = $&vreg_v"
  quit 1
end
print vreg_v

save pip pin mip min
ac lin 2001 5meg 105meg
let hplus = mag(v(pip) - v(pin))
let hminus = mag(v(mip) - v(min))
let peak = vecmax(hplus)
let at_peak = hplus ge peak
let fx_mhz = mean(real(frequency)*at_peak)/mean(at_peak)/1e6
let image = mean(hminus*at_peak)/mean(at_peak)
let pole_image_db = 20*log10(peak/image)
* a peak at either end of the sweep is no pole found
let f_first = real(frequency[0])/1e6
let f_last = real(frequency[length(frequency) - 1])/1e6
if fx_mhz < f_first + 0.5 or fx_mhz > f_last - 0.5
  echo "pole: no peak inside the sweep, largest response at $&fx_mhz MHz"
  quit 1
end
print fx_mhz pole_image_db
.endc
.end
