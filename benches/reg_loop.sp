* reg_loop: regulator loop gain by Tian's two-run probe, 1 mA and 4 mA

* filter stand-in, to be replaced by the whole filter
.subckt filter_load vreg vss iload=1m
rload vreg vss {1.0/iload}
cload vreg vss 20p
.ends filter_load

* supply and reference
vdd1 vdd1 0 {vdd}
vdd4 vdd4 0 {vdd}
vrefs vrefs 0 0.32
rref1 vrefs vref1 100k
rref4 vrefs vref4 100k

* regulators
xldo1 vref1 vreg1 vdd1 0 ldo
xldo4 vref4 vreg4 vdd4 0 ldo
xload1 vreg1 0 filter_load iload=1m
xload4 vreg4 0 filter_load iload=4m

* probes across the feedback resistor into the amplifier gate
vprobe1 xldo1.fb_in xldo1.fb dc 0 ac 0
iprobe1 0 xldo1.fb dc 0 ac 0
vprobe4 xldo4.fb_in xldo4.fb dc 0 ac 0
iprobe4 0 xldo4.fb dc 0 ac 0

.control
op
let iq1_ua = 1e6*(-i(vdd1) - v(vreg1)/1k)
let iq4_ua = 1e6*(-i(vdd4) - v(vreg4)/250)
let vreg1_v = v(vreg1)
let vreg4_v = v(vreg4)
print vreg1_v vreg4_v iq1_ua iq4_ua

* voltage injection, then current injection
alter vprobe1 acmag = 1
alter vprobe4 acmag = 1
ac dec 40 1k 1g
alter vprobe1 acmag = 0
alter vprobe4 acmag = 0
alter iprobe1 acmag = 1
alter iprobe4 acmag = 1
ac dec 40 1k 1g

* T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv1 = -ac1.v(xldo1.fb)/ac1.v(xldo1.fb_in)
let ti1 = (1 + i(vprobe1))/(-i(vprobe1))
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv4 = -ac1.v(xldo4.fb)/ac1.v(xldo4.fb_in)
let ti4 = (1 + i(vprobe4))/(-i(vprobe4))
let t4 = (tv4*ti4 - 1)/(tv4 + ti4 + 2)
let t1db = db(t1)
let t4db = db(t4)
let t1ph = 180/pi*cph(t1)
let t4ph = 180/pi*cph(t4)

* crossing and phase there, one name per load so a failed measure cannot reuse a value
meas ac ugf1 when t1db=0 fall=1
meas ac ph1 find t1ph at=ugf1
meas ac ugf4 when t4db=0 fall=1
meas ac ph4 find t4ph at=ugf4
meas ac dc1_db find t1db at=1k
meas ac dc4_db find t4db at=1k

let pm_deg = 180 + ph1
let ugf_mhz = ugf1/1e6
print pm_deg ugf_mhz
let pm_deg = 180 + ph4
let ugf_mhz = ugf4/1e6
print pm_deg ugf_mhz
.endc
.end
