* complex one-pole band-pass at +20 MHz, 10 MHz half-power half-width, writes one_pole_ac.txt

* C dY/dt = -g0 Y + j w0 C Y + g0 X, so H(f) = 1 / (1 + j (f - 20 MHz) / 10 MHz)
.param cnode = 1p
.param g0 = {2*3.14159265358979*10e6*cnode}
.param gx = {2*3.14159265358979*20e6*cnode}

* positive stimulus, Q 90 deg behind I
vxip xip 0 dc 0 ac 1 0
vxqp xqp 0 dc 0 ac 1 -90
gip 0 yip xip 0 {g0}
giq 0 yqp xqp 0 {g0}
rip yip 0 {1/g0}
rqp yqp 0 {1/g0}
cip yip 0 {cnode}
cqp yqp 0 {cnode}
gxip yip 0 yqp 0 {gx}
gxqp 0 yqp yip 0 {gx}

* negative stimulus, Q 90 deg ahead
vxin xin 0 dc 0 ac 1 0
vxqn xqn 0 dc 0 ac 1 90
gin 0 yin xin 0 {g0}
gqn 0 yqn xqn 0 {g0}
rin yin 0 {1/g0}
rqn yqn 0 {1/g0}
cin yin 0 {cnode}
cqn yqn 0 {cnode}
gxin yin 0 yqn 0 {gx}
gxqn 0 yqn yin 0 {gx}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
ac lin 40 1meg 40meg
let yi_pos = v(yip)
let yq_pos = v(yqp)
let yi_neg = v(yin)
let yq_neg = v(yqn)
wrdata one_pole_ac.txt yi_pos yq_pos yi_neg yq_neg
.endc
.end
