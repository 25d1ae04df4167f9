* f0_held: centre frequency with the trim code held at the parameter code
.include filter_top.inc

* signoff's --at code=N replaces this default
.param code=8
vcode held_code 0 {code}

vsupply vdd 0 {vdd}
vsip sip 0 0
vsin sin 0 0
vsqp sqp 0 0
vsqn sqn 0 0

.control
set num_threads=1

* trim pins on the held code
* The parameter arrives a few 1e-16 off (6 reads as 6 + 9e-16), so it is rounded
* before its bits are taken.
let code_given = @vcode[dc]
let code = floor(code_given + 0.5)
if code < 0 or code > 15 or abs(code_given - code) > 1e-6
  echo "f0_held: code is $&code_given, not a whole number from 0 to 15"
  quit 1
end
let dvdd_level = @vt3[dc]
let level3 = floor(code/8)*dvdd_level
let level2 = (floor(code/4) - 2*floor(code/8))*dvdd_level
let level1 = (floor(code/2) - 2*floor(code/4))*dvdd_level
let level0 = (code - 2*floor(code/2))*dvdd_level
alter vt3 dc = $&level3
alter vt2 dc = $&level2
alter vt1 dc = $&level1
alter vt0 dc = $&level0

op
let vreg_v = v(xdut.vreg)
print vreg_v
if vreg_v < 0.8 or vreg_v > 1.3
  echo "f0_held: vreg is $&vreg_v V after the operating point, outside 0.8 to 1.3 V"
  quit 1
end

* positive response and its half-power edges
ac lin 241 0 60meg
let yi = v(out_ip)-v(out_in)
let yq = v(out_qp)-v(out_qn)
let dbp = 10*log10(mag(yi)^2 + mag(yq)^2)
meas ac peak max dbp
let edge = dbp - peak + 3.0103
meas ac f_low when edge=0 rise=1
meas ac f_high when edge=0 fall=last
let f0_mhz = (f_low + f_high)/2e6
print f0_mhz
print code
.endc
.end
