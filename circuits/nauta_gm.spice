* nauta_gm: Nauta inverter transconductor, size 1 = g/2 = 100 uS differential

.subckt nauta_gm inp inn outp outn vreg vq vss size=1 gscale=1

* voltage to current: inp drives outn, inn drives outp
* NMOS 2.5/1.6 um (4.0 um2) and PMOS 5.6/1.0 um have about equal beta, so
* the square-law terms cancel and the trip point sits near vreg/2.
* 200 uS an inverter at vreg = 1.02 V and 12 uA (tt 27 C).
* gscale trims the width of this pair alone, for terminations that take up
* the residual conductance of their node.
xn1 outn inp vss vss sg13_lv_nmos w={2.5u*size*gscale} l=1.6u ng={size}
xp1 outn inp vreg vreg sg13_lv_pmos w={5.6u*size*gscale} l=1u ng={size}
xn2 outp inn vss vss sg13_lv_nmos w={2.5u*size*gscale} l=1.6u ng={size}
xp2 outp inn vreg vreg sg13_lv_pmos w={5.6u*size*gscale} l=1u ng={size}

* common mode: diode-connected, 0.6 of the input inverter's gm
* The NMOS is 2.25/2.4 um (5.4 um2) at the input pair's W/L. Output
* conductance is the small difference of these and the cancelling pair, so
* its mismatch is set by their area: 0.36% of g (sigma, gm_match, each draw
* with its own q_bias) a unit against 0.44% at 1.5/1.6 um.
xn3 outp outp vss vss sg13_lv_nmos w={2.25u*size} l=2.4u ng={size}
xp3 outp outp vreg vreg sg13_lv_pmos w={3.36u*size} l=1u ng={size}
xn4 outn outn vss vss sg13_lv_nmos w={2.25u*size} l=2.4u ng={size}
xp4 outn outn vreg vreg sg13_lv_pmos w={3.36u*size} l=1u ng={size}

* output conductance cancel: cross-coupled, 11.6% wider than the diodes
* Same lengths as the diodes, so their difference rises linearly with
* temperature like the devices' own output conductance. With the wells on
* vreg the net is -2.7% of g at tt; q_bias lifts the wells of xp5 and xp6
* by about 72 mV, which brings it to -0.5%. Widths are on the 5 nm grid, as drawn.
xn5 outn outp vss vss sg13_lv_nmos w={2.51u*size} l=2.4u ng={size}
xp5 outn outp vreg vq sg13_lv_pmos w={3.75u*size} l=1u ng={size}
xn6 outp outn vss vss sg13_lv_nmos w={2.51u*size} l=2.4u ng={size}
xp6 outp outn vreg vq sg13_lv_pmos w={3.75u*size} l=1u ng={size}

.ends nauta_gm
