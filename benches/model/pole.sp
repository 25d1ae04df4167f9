* model pole: one pole pair as the filter has it, node admittance of each path at code 8
.include %{header}
.include %{netlist}

vsupply vdd 0 {vdd}
vreg vreg 0 %{vreg}
vwell vq 0 %{well}

* input common mode from a copy of the cell's diodes
xcmn vcm vcm 0 0 sg13_lv_nmos w=2.25u l=2.4u
xcmp vcm vcm vreg vreg sg13_lv_pmos w=3.36u l=1u
ecm icm 0 vcm 0 1

* trim pins at code 8
vhigh high 0 {dvdd}

* The ports are held by ideal sources, because the node's own admittance is
* the figure; the filter runs through 500 Ohm and 2 pF in filter.sp.
vip ip icm dc 0 ac 0.5
vin in icm dc 0 ac -0.5
vqp qp icm dc 0 ac 0
vqn qn icm dc 0 ac 0
xpair ip in qp qn 0 0 0 high vreg vq 0 pole_pair

.control
set num_threads=1
ac lin 1 20meg 20meg
let c_node_i = imag(i(vin)-i(vip))/2/(2*pi*20e6)
set c_i_keep = "$&c_node_i"
alter vip ac = 0
alter vin ac = 0
alter vqp ac = 0.5
alter vqn ac = -0.5
ac lin 1 20meg 20meg
let c_node_q = imag(i(vqn)-i(vqp))/2/(2*pi*20e6)
let c_node_i = $c_i_keep
print c_node_i c_node_q
.endc
.end
