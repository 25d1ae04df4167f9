* the whole ladder as the regulator's load, inputs quiet, ADC loads on the outputs
.include ../circuits/ladder.spice
xfilter 0 0 0 0 out_ip out_in out_qp out_qn 0 0 0 0 vcm vreg vq 0 ladder
cadc1 out_ip 0 2p
cadc2 out_in 0 2p
cadc3 out_qp 0 2p
cadc4 out_qn 0 2p
