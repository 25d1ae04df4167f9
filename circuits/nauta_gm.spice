* nauta_gm: Nauta inverter transconductor, size 1 = g/2 = 100 uS differential

.subckt nauta_gm inp inn outp outn vreg vss size=1

* voltage to current: inp drives outn, inn drives outp
* L = 1.5 um NMOS and 1 um PMOS for matching (4.1 and 3.3 um2) and low Vth;
* gm of one inverter is 200 uS at vreg near 1.0 V, 11 uA, trip point near 0.37 V
xn1 outn inp vss vss sg13_lv_nmos w={4.5u*size} l=1.5u ng={size}
xp1 outn inp vreg vreg sg13_lv_pmos w={3.3u*size} l=1u ng={size}
xn2 outp inn vss vss sg13_lv_nmos w={4.5u*size} l=1.5u ng={size}
xp2 outp inn vreg vreg sg13_lv_pmos w={3.3u*size} l=1u ng={size}

* common mode: diode-connected, 0.6 of the input inverter
* same L and W/L ratio as the input pair so the trip points track
xn3 outp outp vss vss sg13_lv_nmos w={2.7u*size} l=1.5u ng={size}
xp3 outp outp vreg vreg sg13_lv_pmos w={2.0u*size} l=1u ng={size}
xn4 outn outn vss vss sg13_lv_nmos w={2.7u*size} l=1.5u ng={size}
xp4 outn outn vreg vreg sg13_lv_pmos w={2.0u*size} l=1u ng={size}

* output conductance cancel: cross-coupled, 7.5% wider than the diodes
* Net output conductance is then +0.3% of g at ss -40 C, +1.1% at tt and
* +2.5% at ff 125 C. We keep it positive at the cold corner, because a
* negative node conductance would latch the unterminated node 2.
xn5 outn outp vss vss sg13_lv_nmos w={2.9u*size} l=1.5u ng={size}
xp5 outn outp vreg vreg sg13_lv_pmos w={2.15u*size} l=1u ng={size}
xn6 outp outn vss vss sg13_lv_nmos w={2.9u*size} l=1.5u ng={size}
xp6 outp outn vreg vreg sg13_lv_pmos w={2.15u*size} l=1u ng={size}

.ends nauta_gm
