* model matching: unit cells, trim arrays at code 8 and node pads, one mismatch draw each
.include %{header}
.include %{netlist}
.include %{root}/benches/bit_wiring.inc

* unit cell with its own output sources
.subckt unit_draw inp inn opd ond vreg well vss
x1 inp inn outp outn vreg well vss nauta_gm size=1
vop outp opd dc 0
von outn ond dc 0
.ends unit_draw

* trim array at code 8, driven around the node's common mode
.subckt trim_draw high vss
vp p vss dc 0.45 ac 0.5
vn n vss dc 0.45 ac -0.5
x1 p n vss vss vss high vss trim_wired
.ends trim_draw

* node 1 pad, sizes from ladder.spice
.subckt pad_draw vss
vp p vss dc 0.45 ac 0.5
vn n vss dc 0.45 ac -0.5
xrp p pc vss %{xr1ip}
xrn n nc vss %{xr1ip}
xc1 pc nc %{xp1i1}
xc2 nc pc %{xp1i2}
.ends pad_draw

* Every unit runs at the nominal vreg with its wells at the nominal drop, so
* that the spread of vreg and q_bias stays out of the unit's own figures.
vreg vreg 0 %{vreg}
vwell well 0 %{well}
vhigh high 0 {dvdd}

* input common mode from a copy of the cell's diodes
xcmn vcm vcm 0 0 sg13_lv_nmos w=2.25u l=2.4u
xcmp vcm vcm vreg vreg sg13_lv_pmos w=3.36u l=1u
ecm icm 0 vcm 0 1
vip inp icm dc 0 ac 0.5
vin inn icm dc 0 ac -0.5
vopd opd icm dc 0 ac 0
vond ond icm dc 0 ac 0

%{instances}

.control
set num_threads=1

* unit g, inputs driven and outputs held
ac lin 1 1meg 1meg
foreach k %{units}
  let g_{$k} = real(i(v.xunit{$k}.vop) - i(v.xunit{$k}.von))/2
  print g_{$k}
end

* unit output conductance, outputs driven and inputs held
alter vip ac = 0
alter vin ac = 0
alter vopd ac = 0.5
alter vond ac = -0.5
ac lin 1 1meg 1meg
foreach k %{units}
  let gout_{$k} = real(i(v.xunit{$k}.von) - i(v.xunit{$k}.vop))/2
  print gout_{$k}
end

* trim arrays and pads at 20 MHz
ac lin 1 20meg 20meg
foreach k %{arrays}
  let c_trim_{$k} = -imag(i(v.xtrim{$k}.vp))/(2*pi*20e6)
  print c_trim_{$k}
end
foreach k %{pads}
  let c_pad_{$k} = -imag(i(v.xpad{$k}.vp))/(2*pi*20e6)
  print c_pad_{$k}
end
.endc
.end
