* q_bias: n-well bias of the cancelling PMOS (placeholder, wells on vreg)

.subckt q_bias vreg vq vdd vss
xtie vreg vq vss rppd w=4u l=0.5u
.ends q_bias
