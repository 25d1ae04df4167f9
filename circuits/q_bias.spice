* q_bias: n-well bias vq of the cancelling PMOS, vreg plus a drop that follows the lv thresholds

.subckt q_bias vreg vq vdd vss

* The drop is Rdrop times Ip + In - Ib, three V/R currents of one rppd width:
* an lv PMOS Vsg, an lv NMOS Vgs and a substrate pnp Vbe. The two thresholds
* set the process slope and the subtracted Vbe trims the temperature slope,
* which holds the cells within 0.18% of g of -0.5% at the corners and the
* skewed and tt crossings at -40 and 125 C. All of it runs from vdd, so the
* drop does not follow vreg.

* PMOS threshold loop
xrp vdd xp vss rppd w=0.5u l=385u                       $ 199 kOhm, Ip 2.0 uA at tt
xmpr yp xp vdd vdd sg13_lv_pmos w=24u l=2u ng=2         $ weak inversion, the Vsg the fit wants
xmpf zp yp xp xp sg13_lv_pmos w=8u l=2u                 $ feedback, own well
xmpd zp zp vss vss sg13_lv_nmos w=6u l=48u              $ Vov near 0.3 V, the largest share of the drop's mismatch
xmpm yp_drain zp vss vss sg13_lv_nmos w=6u l=48u         $ matches xmpd
xrpm yp yp_drain vss rppd w=0.5u l=193u                 $ 100 kOhm takes 0.2 V off xmpm at 1.98 V
xmps sum zp vss vss sg13_lv_nmos w=6u l=48u             $ Ip into the sum

* NMOS threshold loop
xrn xn vss vss rppd w=0.5u l=214u                       $ 111 kOhm, In 3.1 uA at tt
xmnr yn xn vss vss sg13_lv_nmos w=2.2u l=2u             $ moderate inversion, the Vgs the fit wants
xmnf wn yn xn vss sg13_lv_nmos w=8u l=2u                $ feedback
xmnd wn wn vdd vdd sg13_lv_pmos w=12u l=16u             $ large for the drop's mismatch
xmnm yn_drain wn vdd vdd sg13_lv_pmos w=12u l=16u        $ matches xmnd
xrnm yn_drain yn vss rppd w=0.5u l=193u                 $ 100 kOhm, xmnm stays under 1.3 V at 1.98 V
* The copy of xmnf stands on its own resistor, so the ratio of the two
* resistors sets the copy, not the matching of the devices.
xmnc sum yn sn vss sg13_lv_nmos w=7.15u l=2u            $ 0.9 In into the sum
xrnc sn vss vss rppd w=0.5u l=238u                       $ 123 kOhm, xrn/xrnc = 0.9 sets the copy

* Vbe loop
* The NMOS pair holds rb at the pnp emitter, so Ib = Vbe/Rb. The diode of
* the pair sits on the pnp side, which makes the running state the stable one.
xqb1 vss vss eb pnpMPA                                   $ four in parallel, Vbe at a low density
xqb2 vss vss eb pnpMPA
xqb3 vss vss eb pnpMPA
xqb4 vss vss eb pnpMPA
xrb rb vss vss rppd w=0.5u l=516u                       $ 266 kOhm, Ib 2.8 uA at tt
xmbe pn pn eb vss sg13_lv_nmos w=8u l=4u                $ W/L 2 keeps the diode saturated at 125 C
xmbr pd pn rb vss sg13_lv_nmos w=8u l=4u                 $ matches xmbe
* Source resistors cut the copy error of these weak-inversion PMOS by about
* three, at 87 mV of headroom. Vbe is 0.85 V at -40 C, so no more is spare.
xrbd vdd sbd vss rppd w=0.5u l=60u                       $ 31 kOhm degeneration
xmbd pd pd sbd vdd sg13_lv_pmos w=24u l=2u ng=2          $ weak inversion, Ib copy diode
xrbm vdd sbm vss rppd w=0.5u l=60u                       $ as xrbd
xmbm pn pd sbm vdd sg13_lv_pmos w=24u l=2u ng=2          $ matches xmbd
xrbc vdd sbc vss rppd w=0.5u l=71u                       $ xrbd/xrbc = 0.85 sets the copy
xmbc sum pd sbc vdd sg13_lv_pmos w=20.3u l=2u ng=2      $ 0.85 Ib out of the sum

* output, into vq only
xrod vdd sod vss rppd w=0.5u l=64u                      $ 33 kOhm degeneration
xmod sum sum sod vdd sg13_hv_pmos w=40u l=4u ng=4       $ weak inversion, room for xmoo at 1.62 V
xroo vdd soo vss rppd w=0.5u l=64u                       $ as xrod
xmoo vq sum soo vdd sg13_hv_pmos w=40u l=4u ng=4         $ matches xmod
xrdrop vq vreg vss rppd w=0.5u l=58.5u                  $ 30 kOhm, 70 mV at tt
* vq follows a rising vreg through this, with the cells' wells as its load
xcq vq vreg cap_cmim w=36.5u l=36.5u                    $ 2 pF, near the wells' own capacitance

* knee level, about 1.46 V
* A bandgap loop of the Banba kind. xmtn and xmtp hold et and rt equal, so
* each branch carries VT ln 8 / Rt through its pnp plus Vbe / Rv through its
* own rppd, and xmlc copies that sum into xrlevel. The hv cascodes hold the
* drains of xmte, xmtr and xmth 80 to 140 mV below level, so all four copy
* alike at any vdd with only 0.16 V left for xmlc at 1.62 V. With the drains
* at level itself the loop latched with level at vdd.
xqt1 vss vss et pnpMPA                                   $ 1x of the PTAT pair
xqt2 vss vss qt pnpMPA m=8                               $ 8x, VT ln 8 across xrt
xrt rt qt vss rppd w=0.5u l=105u                        $ 54 kOhm, 1.0 uA at tt
xrte et vss vss rppd w=0.5u l=880u                      $ 453 kOhm, sets the flat level
* xrtr is 2% short, so rt sits below et while the pnp are still off and the
* loop cannot rest on Rv alone.
xrtr rt vss vss rppd w=0.5u l=862u                       $ 2% short of xrte
xmte tes tg vdd vdd sg13_lv_pmos w=160u l=4u ng=8       $ weak inversion, 2.7 uA, large for matching
xmtec et cascode_gate tes tes sg13_hv_pmos w=80u l=2u ng=4 $ cascode, holds xmte below level
xmtr trs tg vdd vdd sg13_lv_pmos w=160u l=4u ng=8        $ matches xmte
xmtc rt cascode_gate trs trs sg13_hv_pmos w=80u l=2u ng=4 $ as xmtec

* amplifier
xmtp td rt ts vss sg13_lv_nmos w=40u l=8u ng=4          $ large, offset times 10 reaches level
xmtn tg et ts vss sg13_lv_nmos w=40u l=8u ng=4           $ matches xmtp
xmtd td td vdd vdd sg13_lv_pmos w=32u l=8u ng=4         $ density of xmte, so td matches tg
xmtm tg td vdd vdd sg13_lv_pmos w=32u l=8u ng=4          $ matches xmtd
xmtt ts nth vss vss sg13_hv_nmos w=16u l=4u ng=4        $ 16 Iref

* level
xmlc level tg vdd vdd sg13_lv_pmos w=160u l=4u ng=8      $ copy of xmte into xrlevel
xrlevel level vss vss rppd w=0.5u l=1119u               $ 575 kOhm

* limiter
* xmsense and its replica xmrepl carry the same small current when vq equals
* level, so the knee sits at level whatever the hv PMOS threshold. Above it
* knee rises, xminv pulls the gate of xmshunt down and xmshunt drains vq
* into vreg. It cannot pull vq below vreg, and below the knee no path leaves vq.
xmth thc tg vdd vdd sg13_lv_pmos w=2u l=4u              $ Iref about 45 nA
xmthc nth cascode_gate thc thc sg13_hv_pmos w=2u l=2u   $ keeps xmth below 1.3 V
xmthd nth nth vss vss sg13_hv_nmos w=1u l=4u            $ hv, knee reaches vq
xmrepl sense_gate sense_gate level level sg13_hv_pmos w=2u l=2u $ replica of xmsense, sets the knee at level
xmthr sense_gate nth vss vss sg13_hv_nmos w=1u l=4u      $ Iref into the replica
xmsense knee sense_gate vq vq sg13_hv_pmos w=2u l=2u     $ senses vq against level
xmthk knee nth vss vss sg13_hv_nmos w=1u l=4u            $ Iref load of the sense
xminv shunt_gate knee vss vss sg13_hv_nmos w=1u l=1u     $ gain stage on knee
xmpull shunt_gate vss vq vq sg13_hv_pmos w=0.3u l=20u   $ draws from vq only while limiting
xmshunt vreg shunt_gate vq vq sg13_hv_pmos w=4u l=1u     $ sinks the whole output current within a few mV of the knee
* Miller capacitor across xminv: without it the limiter toggled on and off
* with vreg held just under the knee (41 to 50 mV of vq ripple at tt).
xccomp shunt_gate knee cap_cmim w=8.2u l=8.2u           $ 0.1 pF, more slows start-up

* cascode gate
xmrepc cascode_gate cascode_gate level level sg13_hv_pmos w=0.5u l=2u $ dense, sets the 80 to 140 mV
xmthg cascode_gate nth vss vss sg13_hv_nmos w=2u l=4u   $ 2 Iref

* start-up, pulled up from vreg, so no lv gate sees vdd
xspu start_p vss vreg vreg sg13_lv_pmos w=0.3u l=20u    $ about 0.1 uA
xspd start_p zp vss vss sg13_lv_nmos w=2u l=1u          $ outruns xspu once the loop runs
xspk yp start_p vss vss sg13_hv_nmos w=1u l=1u           $ hv, its drain reaches 1.45 V
xsnu start_n vss vreg vreg sg13_lv_pmos w=0.3u l=20u     $ as xspu
xsnd start_n yn vss vss sg13_lv_nmos w=2u l=1u           $ as xspd
xsnk wn start_n vss vss sg13_hv_nmos w=1u l=1u           $ as xspk
xsbu start_b vss vreg vreg sg13_lv_pmos w=0.3u l=20u     $ as xspu
xsbd start_b pn vss vss sg13_lv_nmos w=2u l=1u           $ as xspd
xsbk pd start_b vss vss sg13_hv_nmos w=1u l=1u           $ as xspk

* knee level start-up
* xstk and xstc pull tg and cascode_gate down until et passes the threshold
* of xstd. Without xstc the cascodes and Iref can rest off together, with
* level at vdd and the limiter on.
xstu start_t vss vreg vreg sg13_lv_pmos w=0.3u l=20u    $ about 0.1 uA
xstd start_t et vss vss sg13_hv_nmos w=4u l=1u          $ hv, threshold near 0.5 V
xstk tg start_t vss vss sg13_hv_nmos w=1u l=1u          $ hv, tg reaches 1.77 V
xstc cascode_gate start_t vss vss sg13_hv_nmos w=1u l=1u $ as xstk

.ends q_bias
