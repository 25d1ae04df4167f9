* trim_span: one node's trim capacitor at all 16 codes, schematic array with
* the drawn wiring of its bit nets (bit_wiring.inc, from the pole pair's
* extraction), since trim_cap itself holds none and an off unit keeps its
* series share of that wiring
.include bit_wiring.inc

vhigh high 0 {dvdd}

* one capacitor a code, each driven differentially around the node's common mode
vp0 p0 0 dc 0.45 ac 0.5
vn0 n0 0 dc 0.45 ac 0.5 180
x0 p0 n0 0 0 0 0 0 trim_wired
vp1 p1 0 dc 0.45 ac 0.5
vn1 n1 0 dc 0.45 ac 0.5 180
x1 p1 n1 high 0 0 0 0 trim_wired
vp2 p2 0 dc 0.45 ac 0.5
vn2 n2 0 dc 0.45 ac 0.5 180
x2 p2 n2 0 high 0 0 0 trim_wired
vp3 p3 0 dc 0.45 ac 0.5
vn3 n3 0 dc 0.45 ac 0.5 180
x3 p3 n3 high high 0 0 0 trim_wired
vp4 p4 0 dc 0.45 ac 0.5
vn4 n4 0 dc 0.45 ac 0.5 180
x4 p4 n4 0 0 high 0 0 trim_wired
vp5 p5 0 dc 0.45 ac 0.5
vn5 n5 0 dc 0.45 ac 0.5 180
x5 p5 n5 high 0 high 0 0 trim_wired
vp6 p6 0 dc 0.45 ac 0.5
vn6 n6 0 dc 0.45 ac 0.5 180
x6 p6 n6 0 high high 0 0 trim_wired
vp7 p7 0 dc 0.45 ac 0.5
vn7 n7 0 dc 0.45 ac 0.5 180
x7 p7 n7 high high high 0 0 trim_wired
vp8 p8 0 dc 0.45 ac 0.5
vn8 n8 0 dc 0.45 ac 0.5 180
x8 p8 n8 0 0 0 high 0 trim_wired
vp9 p9 0 dc 0.45 ac 0.5
vn9 n9 0 dc 0.45 ac 0.5 180
x9 p9 n9 high 0 0 high 0 trim_wired
vp10 p10 0 dc 0.45 ac 0.5
vn10 n10 0 dc 0.45 ac 0.5 180
x10 p10 n10 0 high 0 high 0 trim_wired
vp11 p11 0 dc 0.45 ac 0.5
vn11 n11 0 dc 0.45 ac 0.5 180
x11 p11 n11 high high 0 high 0 trim_wired
vp12 p12 0 dc 0.45 ac 0.5
vn12 n12 0 dc 0.45 ac 0.5 180
x12 p12 n12 0 0 high high 0 trim_wired
vp13 p13 0 dc 0.45 ac 0.5
vn13 n13 0 dc 0.45 ac 0.5 180
x13 p13 n13 high 0 high high 0 trim_wired
vp14 p14 0 dc 0.45 ac 0.5
vn14 n14 0 dc 0.45 ac 0.5 180
x14 p14 n14 0 high high high 0 trim_wired
vp15 p15 0 dc 0.45 ac 0.5
vn15 n15 0 dc 0.45 ac 0.5 180
x15 p15 n15 high high high high 0 trim_wired

.control
ac lin 1 20meg 20meg
let c0 = -imag(i(vp0))/(2*pi*20e6)
let c1 = -imag(i(vp1))/(2*pi*20e6)
let c2 = -imag(i(vp2))/(2*pi*20e6)
let c3 = -imag(i(vp3))/(2*pi*20e6)
let c4 = -imag(i(vp4))/(2*pi*20e6)
let c5 = -imag(i(vp5))/(2*pi*20e6)
let c6 = -imag(i(vp6))/(2*pi*20e6)
let c7 = -imag(i(vp7))/(2*pi*20e6)
let c8 = -imag(i(vp8))/(2*pi*20e6)
let c9 = -imag(i(vp9))/(2*pi*20e6)
let c10 = -imag(i(vp10))/(2*pi*20e6)
let c11 = -imag(i(vp11))/(2*pi*20e6)
let c12 = -imag(i(vp12))/(2*pi*20e6)
let c13 = -imag(i(vp13))/(2*pi*20e6)
let c14 = -imag(i(vp14))/(2*pi*20e6)
let c15 = -imag(i(vp15))/(2*pi*20e6)

* design law: code 0 and 15 sit 20% below and above the nominal node capacitance
* (3.183 pF, the midpoint of codes 7 and 8), one LSB is 0.4/15 of it
let c_nom = 3.183e-12
let lsb = 0.4*c_nom/15
let c_mid = (c7 + c8)/2
let low_pct = 100*(c0 - c_mid)/c_nom
let high_pct = 100*(c15 - c_mid)/c_nom
let step_min = c1 - c0
let step_max = c1 - c0
let step_min = min(step_min, c2 - c1)
let step_max = max(step_max, c2 - c1)
let step_min = min(step_min, c3 - c2)
let step_max = max(step_max, c3 - c2)
let step_min = min(step_min, c4 - c3)
let step_max = max(step_max, c4 - c3)
let step_min = min(step_min, c5 - c4)
let step_max = max(step_max, c5 - c4)
let step_min = min(step_min, c6 - c5)
let step_max = max(step_max, c6 - c5)
let step_min = min(step_min, c7 - c6)
let step_max = max(step_max, c7 - c6)
let step_min = min(step_min, c8 - c7)
let step_max = max(step_max, c8 - c7)
let step_min = min(step_min, c9 - c8)
let step_max = max(step_max, c9 - c8)
let step_min = min(step_min, c10 - c9)
let step_max = max(step_max, c10 - c9)
let step_min = min(step_min, c11 - c10)
let step_max = max(step_max, c11 - c10)
let step_min = min(step_min, c12 - c11)
let step_max = max(step_max, c12 - c11)
let step_min = min(step_min, c13 - c12)
let step_max = max(step_max, c13 - c12)
let step_min = min(step_min, c14 - c13)
let step_max = max(step_max, c14 - c13)
let step_min = min(step_min, c15 - c14)
let step_max = max(step_max, c15 - c14)
let step_min_lsb = step_min/lsb
let step_max_lsb = step_max/lsb
* each bit's step a unit, in LSB: how far the bits' wiring leaves them apart
let unit0_lsb = (c1 - c0)/lsb
let unit1_lsb = (c2 - c0)/(2*lsb)
let unit2_lsb = (c4 - c0)/(4*lsb)
let unit3_lsb = (c8 - c0)/(8*lsb)
print low_pct high_pct step_min_lsb step_max_lsb unit0_lsb unit1_lsb unit2_lsb unit3_lsb
.endc
.end
