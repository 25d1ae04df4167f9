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
* 2 x 206 fF. At 13.52 um (2 x 277 fF) it was node 3's share of 0.8 C_nom
* once its cells' 0.96 pF is taken off; the drawn pole pair's wiring and the
* bank's larger units add about 140 fF differential, so the fixed part gives
* that back: 11.66 um puts the extracted pole at 36.35 MHz at tt (pole bench).
xf1 pc nc cap_cmim w=11.66u l=11.66u
xf2 nc pc cap_cmim w=11.66u l=11.66u

* bank: bit k has 2^k units a side, switched at the bottom plate to vss, and
* one unit steps the node by one LSB (85 fF differential, 2.67% of nominal).
* An off unit keeps its series share of its bit net's wiring (drawn: 15, 14.6,
* 13.2 and 10.3 fF a unit for bits 0 to 3, bit_wiring.inc), so each bit has
* its own unit side, 11.14, 11.125, 11.055 and 10.975 um (188 to 183 fF a
* side), which puts every bit's unit step within 0.1% of one LSB at tt
* (trim_span). Each side's units sit in two columns of the drawn array (a and
* b, common centroid with the other path), and each column has its own switch
* under it, so a bit net stays inside its column; bit 0 is one unit, in
* column b. One 5 um finger a unit keeps R*C per bit equal; by hand estimate
* the series loss of the whole bank at 20 MHz is near 0.25% of g with 1.08 V
* on the gates.
xb0p pc b0p cap_cmim w=11.14u l=11.14u
xs0p b0p t0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xb0n nc b0n cap_cmim w=11.14u l=11.14u
xs0n b0n t0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1

xb1pa1 pc b1pa cap_cmim w=11.125u l=11.125u
xs1pa b1pa t1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xb1pb1 pc b1pb cap_cmim w=11.125u l=11.125u
xs1pb b1pb t1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xb1na1 nc b1na cap_cmim w=11.125u l=11.125u
xs1na b1na t1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xb1nb1 nc b1nb cap_cmim w=11.125u l=11.125u
xs1nb b1nb t1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1

xb2pa1 pc b2pa cap_cmim w=11.055u l=11.055u
xb2pa2 pc b2pa cap_cmim w=11.055u l=11.055u
xs2pa b2pa t2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xb2pb1 pc b2pb cap_cmim w=11.055u l=11.055u
xb2pb2 pc b2pb cap_cmim w=11.055u l=11.055u
xs2pb b2pb t2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xb2na1 nc b2na cap_cmim w=11.055u l=11.055u
xb2na2 nc b2na cap_cmim w=11.055u l=11.055u
xs2na b2na t2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xb2nb1 nc b2nb cap_cmim w=11.055u l=11.055u
xb2nb2 nc b2nb cap_cmim w=11.055u l=11.055u
xs2nb b2nb t2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2

xb3pa1 pc b3pa cap_cmim w=10.975u l=10.975u
xb3pa2 pc b3pa cap_cmim w=10.975u l=10.975u
xb3pa3 pc b3pa cap_cmim w=10.975u l=10.975u
xb3pa4 pc b3pa cap_cmim w=10.975u l=10.975u
xs3pa b3pa t3 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xb3pb1 pc b3pb cap_cmim w=10.975u l=10.975u
xb3pb2 pc b3pb cap_cmim w=10.975u l=10.975u
xb3pb3 pc b3pb cap_cmim w=10.975u l=10.975u
xb3pb4 pc b3pb cap_cmim w=10.975u l=10.975u
xs3pb b3pb t3 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xb3na1 nc b3na cap_cmim w=10.975u l=10.975u
xb3na2 nc b3na cap_cmim w=10.975u l=10.975u
xb3na3 nc b3na cap_cmim w=10.975u l=10.975u
xb3na4 nc b3na cap_cmim w=10.975u l=10.975u
xs3na b3na t3 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xb3nb1 nc b3nb cap_cmim w=10.975u l=10.975u
xb3nb2 nc b3nb cap_cmim w=10.975u l=10.975u
xb3nb3 nc b3nb cap_cmim w=10.975u l=10.975u
xb3nb4 nc b3nb cap_cmim w=10.975u l=10.975u
xs3nb b3nb t3 vss vss sg13_lv_nmos w=20u l=0.13u ng=4

.ends trim_cap
