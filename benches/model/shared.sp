* model shared: copies of gm_tune, ldo and q_bias at their operating point
.include %{header}
.include %{netlist}
.include %{root}/circuits/gm_tune.spice

* one tuning loop with its own reference resistor
* rload stands for the filter's current on vreg, and cwell for the cells' wells.
.subckt tune_copy vdd vss
rref rref_p rref_n 5.0k
xtune rref_p rref_n vref vcm vreg vq vdd vss gm_tune
xreg vref vreg vdd vss ldo
xqbias vreg vq vdd vss q_bias
rload vreg vss %{load}
cwell vq vss 2p
.ends tune_copy

vsupply vdd 0 {vdd}

%{instances}

.control
set num_threads=1
op
foreach k %{copies}
  let vreg_{$k} = v(xcopy{$k}.vreg)
  let drop_{$k} = v(xcopy{$k}.vq) - v(xcopy{$k}.vreg)
  print vreg_{$k} drop_{$k}
end

* the nominal run hands its node voltages to the draws as their nodeset
if %{dump_nodes}
  print all
end
.endc
.end
