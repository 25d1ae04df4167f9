* model cell: unit nauta_gm at g = 100 uS, y-parameters, noise, cubic terms and bias slopes
.include %{header}
.include %{netlist}

vsupply vdd 0 {vdd}
vreg vreg 0 1.02
xqbias vreg vq vdd 0 q_bias

* The wells take q_bias's output through a buffer, so that the drop can be
* forced from vwell with q_bias out of the loop (ewell gain 0).
ewell well_follow 0 vq 0 1
vwell well well_follow dc 0

* input common mode from a copy of the cell's diodes
xcmn vcm vcm 0 0 sg13_lv_nmos w=2.25u l=2.4u
xcmp vcm vcm vreg vreg sg13_lv_pmos w=3.36u l=1u
ecm icm 0 vcm 0 1

* differential DC offsets for the cubic sweeps
vdin din 0 dc 0
vdout dout 0 dc 0
eip inp_dc icm din 0 0.5
ein inn_dc icm din 0 -0.5
eop outp_dc icm dout 0 0.5
eon outn_dc icm dout 0 -0.5

vip inp inp_dc dc 0 ac 0.5
vin inn inn_dc dc 0 ac -0.5
vop outp outp_dc dc 0 ac 0
von outn outn_dc dc 0 ac 0
vcell vreg cell_supply dc 0
x1 inp inn outp outn cell_supply well 0 nauta_gm size=1

* output currents as voltages for .noise
hop noise_p 0 vop 1
hon noise_n 0 von 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* vreg for g = 100 uS (secant, four steps)
set supply_a = 0.95
set supply_b = 1.10
alter vreg dc = $supply_a
ac lin 1 1meg 1meg
let g_a = real(i(vop)-i(von))/2
set gm_a = "$&g_a"
foreach pass 1 2 3 4
  alter vreg dc = $supply_b
  ac lin 1 1meg 1meg
  let g_b = real(i(vop)-i(von))/2
  let supply_next = $supply_b + (100e-6 - g_b)*($supply_b - $supply_a)/(g_b - $gm_a)
  set supply_a = $supply_b
  set gm_a = "$&g_b"
  set supply_b = "$&supply_next"
end
alter vreg dc = $supply_b

* operating point
op
let vreg_v = v(vreg)
let vq_drop_v = v(vq) - v(vreg)
let unit_supply_a = i(vcell)
set drop_keep = "$&vq_drop_v"
print vreg_v vq_drop_v unit_supply_a

* inputs driven, outputs held
ac lin 1 1meg 1meg
let y21 = (i(vop)-i(von))/2
let g_s = real(y21)
set g_keep = "$&g_s"
print g_s
ac lin 1 20meg 20meg
let y21 = (i(vop)-i(von))/2
let y11 = -(i(vip)-i(vin))/2
let c_in_f = imag(y11)/(2*pi*20e6)
let tau_s = -ph(y21)/(2*pi*20e6)
let g_20mhz = mag(y21)
print c_in_f tau_s g_20mhz

* outputs driven, inputs held
alter vip ac = 0
alter vin ac = 0
alter vop ac = 0.5
alter von ac = -0.5
ac lin 1 1meg 1meg
let y22 = (i(von)-i(vop))/2
let rho = real(y22)/$g_keep
print rho
ac lin 1 20meg 20meg
let y22 = (i(von)-i(vop))/2
let y12 = -(i(vip)-i(vin))/2
let c_out_f = imag(y22)/(2*pi*20e6)
let c_rev_f = -imag(y12)/(2*pi*20e6)
print c_out_f c_rev_f

* output current noise, (i_op - i_on)/2 with the outputs at AC ground
noise v(noise_p, noise_n) vip lin 1 20meg 20meg
let noise_a2_hz = onoise_spectrum^2/4
print noise_a2_hz

* cubic terms, outputs held and then inputs held
dc vdin -0.15 0.15 0.005
let current = (i(vop)-i(von))/2
wrdata cubic_input.txt current
alter vdin dc = 0
dc vdout -0.15 0.15 0.005
let current = (i(von)-i(vop))/2
wrdata cubic_output.txt current
alter vdout dc = 0

* g against vreg, q_bias following
alter vip ac = 0.5
alter vin ac = -0.5
alter vop ac = 0
alter von ac = 0
let vreg_step = $supply_b + 0.01
set vreg_high = "$&vreg_step"
let vreg_step = $supply_b - 0.01
set vreg_low = "$&vreg_step"
alter vreg dc = $vreg_high
ac lin 1 1meg 1meg
let g_high = real(i(vop)-i(von))/2
set g_high_keep = "$&g_high"
alter vreg dc = $vreg_low
ac lin 1 1meg 1meg
let g_low = real(i(vop)-i(von))/2
let dg_dvreg_per_v = ($g_high_keep - g_low)/0.02/$g_keep
print dg_dvreg_per_v
alter vreg dc = $supply_b

* rho against the drop, wells on vwell alone
alter ewell gain = 0
alter vip ac = 0
alter vin ac = 0
alter vop ac = 0.5
alter von ac = -0.5
let well_step = $supply_b + $drop_keep + 0.005
set well_high = "$&well_step"
let well_step = $supply_b + $drop_keep - 0.005
set well_low = "$&well_step"
alter vwell dc = $well_high
ac lin 1 1meg 1meg
let rho_high = real(i(von)-i(vop))/2/$g_keep
set rho_high_keep = "$&rho_high"
alter vwell dc = $well_low
ac lin 1 1meg 1meg
let rho_low = real(i(von)-i(vop))/2/$g_keep
let drho_ddrop_per_v = ($rho_high_keep - rho_low)/0.01
print drho_ddrop_per_v
.endc
.end
