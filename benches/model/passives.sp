* model passives: trim array at every code, node pads, input coupling, bias and wiring at 20 MHz
.include %{header}
.include %{netlist}
.include %{root}/benches/bit_wiring.inc

* Each element is driven differentially from its own pair of sources, so its
* admittance is the current that the p source drives into it, per volt.
.subckt drive p n
vp p 0 dc 0.45 ac 0.5
vn n 0 dc 0.45 ac -0.5
.ends drive

vhigh high 0 {dvdd}
vlow low 0 0

* trim array, one a code
%{arrays}

* node pads, sizes from ladder.spice
xdrive_pad1 pad1_p pad1_n drive
xpad1_rp pad1_p pad1_pc 0 %{xr1ip}
xpad1_rn pad1_n pad1_nc 0 %{xr1ip}
xpad1_c1 pad1_pc pad1_nc %{xp1i1}
xpad1_c2 pad1_nc pad1_pc %{xp1i2}
xdrive_pad2 pad2_p pad2_n drive
xpad2_rp pad2_p pad2_pc 0 %{xr2ip}
xpad2_rn pad2_n pad2_nc 0 %{xr2ip}
xpad2_c1 pad2_pc pad2_nc %{xp2i1}
xpad2_c2 pad2_nc pad2_pc %{xp2i2}

* input coupling in series in each pin, far ends joined
* The joint has no DC path, so it gets 1 GOhm to ground. By symmetry it carries
* no AC current.
xdrive_couple couple_p couple_n drive
xcouple_p couple_p couple_joint %{xacip}
xcouple_n couple_n couple_joint %{xacip}
rcouple_joint couple_joint 0 1g

* bias resistors from each gate to vcm
xdrive_bias bias_p bias_n drive
vbias_cm bias_cm 0 0.45
xbias_p bias_p bias_cm 0 %{xrip}
xbias_n bias_n bias_cm 0 %{xrip}

* gate and output wiring, each pin to ground
xdrive_gate gate_p gate_n drive
xgate_p gate_p 0 %{xwg1}
xgate_n gate_n 0 %{xwg1}
xdrive_out out_p out_n drive
xout_p out_p 0 %{xwo1}
xout_n out_n 0 %{xwo1}

.control
set num_threads=1
ac lin 1 20meg 20meg
let omega = 2*pi*20e6

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let admittance = -i(v.xdrive_trim{$code}.vp)
  let c_trim_{$code} = imag(admittance)/omega
  let r_trim_{$code} = real(1/admittance)
  print c_trim_{$code} r_trim_{$code}
end

foreach pad 1 2
  let admittance = -i(v.xdrive_pad{$pad}.vp)
  let c_pad{$pad} = imag(admittance)/omega
  let r_pad{$pad} = real(1/admittance)
  print c_pad{$pad} r_pad{$pad}
end

let c_couple = imag(-i(v.xdrive_couple.vp))/omega
let r_bias = 1/real(-i(v.xdrive_bias.vp))
let c_gate_wire = imag(-i(v.xdrive_gate.vp))/omega
let c_out_wire = imag(-i(v.xdrive_out.vp))/omega
print c_couple r_bias c_gate_wire c_out_wire
.endc
.end
