* trim_cap: one node's differential capacitor, fixed part and 4-bit bank

.subckt trim_cap p n t0 t1 t2 t3 vss

* series resistance for phase lead, 36 Ohm a side
* 5.56/0.5 um, because the kit's rppd is drawn no shorter than 0.5 um
* With the 1.55 pF of the array at code 8 it puts a zero near 0.11 ns, which
* takes out most of the cells' own excess phase (0.15 ns at tt) and with it
* the passband peaking and the narrowed band that the lag causes.
xrp p pc vss rppd w=5.56u l=0.5u
xrn n nc vss rppd w=5.56u l=0.5u

* fixed part, two halves turned opposite ways so p and n see the same plates
* 2 x 196 fF. At 13.52 um (2 x 277 fF) it was node 3's share of 0.8 C_nom
* once its cells' 0.96 pF is taken off; the drawn pole pair's wiring adds
* about 158 fF differential (pole bench, 36.3 against 33.3 MHz at tt), so
* the fixed part gives that back.
xf1 pc nc cap_cmim w=11.4u l=11.4u
xf2 nc pc cap_cmim w=11.4u l=11.4u

* bank: unit 10.8 x 10.8 um = 177 fF a side, one LSB of 85 fF differential
* once the off switch and bottom-plate wiring (5 fF a unit) are taken off
* bit k has 2^k units a side, switched at the bottom plate to vss
xb0p pc b0p cap_cmim w=10.8u l=10.8u
xb0n nc b0n cap_cmim w=10.8u l=10.8u
xs0p b0p t0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xs0n b0n t0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1

xb1p1 pc b1p cap_cmim w=10.8u l=10.8u
xb1p2 pc b1p cap_cmim w=10.8u l=10.8u
xb1n1 nc b1n cap_cmim w=10.8u l=10.8u
xb1n2 nc b1n cap_cmim w=10.8u l=10.8u
xs1p b1p t1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xs1n b1n t1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2

xb2p1 pc b2p cap_cmim w=10.8u l=10.8u
xb2p2 pc b2p cap_cmim w=10.8u l=10.8u
xb2p3 pc b2p cap_cmim w=10.8u l=10.8u
xb2p4 pc b2p cap_cmim w=10.8u l=10.8u
xb2n1 nc b2n cap_cmim w=10.8u l=10.8u
xb2n2 nc b2n cap_cmim w=10.8u l=10.8u
xb2n3 nc b2n cap_cmim w=10.8u l=10.8u
xb2n4 nc b2n cap_cmim w=10.8u l=10.8u
xs2p b2p t2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xs2n b2n t2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4

xb3p1 pc b3p cap_cmim w=10.8u l=10.8u
xb3p2 pc b3p cap_cmim w=10.8u l=10.8u
xb3p3 pc b3p cap_cmim w=10.8u l=10.8u
xb3p4 pc b3p cap_cmim w=10.8u l=10.8u
xb3p5 pc b3p cap_cmim w=10.8u l=10.8u
xb3p6 pc b3p cap_cmim w=10.8u l=10.8u
xb3p7 pc b3p cap_cmim w=10.8u l=10.8u
xb3p8 pc b3p cap_cmim w=10.8u l=10.8u
xb3n1 nc b3n cap_cmim w=10.8u l=10.8u
xb3n2 nc b3n cap_cmim w=10.8u l=10.8u
xb3n3 nc b3n cap_cmim w=10.8u l=10.8u
xb3n4 nc b3n cap_cmim w=10.8u l=10.8u
xb3n5 nc b3n cap_cmim w=10.8u l=10.8u
xb3n6 nc b3n cap_cmim w=10.8u l=10.8u
xb3n7 nc b3n cap_cmim w=10.8u l=10.8u
xb3n8 nc b3n cap_cmim w=10.8u l=10.8u
* one 5 um finger a unit keeps R*C per bit equal; by hand estimate the series
* loss of the whole bank at 20 MHz is near 0.25% of g with 1.08 V on the gates
xs3p b3p t3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xs3n b3n t3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8

.ends trim_cap
