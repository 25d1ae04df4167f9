* aureate_ladder: complex gm-C band-pass filter, 20 MHz low IF

.subckt aureate_ladder vdd vss in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn trim3 trim2 trim1 trim0 rref_p rref_n

xfilter in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn trim3 trim2 trim1 trim0 vcm vreg vq vss ladder
xtune rref_p rref_n vref vcm vreg vq vdd vss gm_tune
xreg vref vreg vdd vss ldo
xqbias vreg vq vdd vss q_bias

* vreg and vref run across the whole filter
xwreg vreg vss cparasitic c=200f
xwref vref vss cparasitic c=20f

.ends aureate_ladder
