* integrator 1 network

* switched-capacitor network of integrator 1; sump, sumn, outp and outn are the OTA's pins
.subckt int1_net vinp vinn refp refn x2p x2n vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb dp dpb dn dnb
+ pv pvb sump sumn outp outn vdd vss

* sampling capacitors Cs1, 2 pF per side, top plate on the OTA side
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* integrating capacitors Ci1, 8 pF per side: outp returns to sumn
xcip sumn outp sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
xcin sump outn sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1

* resonator capacitors Cg, 4.8 fF per side (g = Cg / (3 Ci1) = 2e-4)
xcgp gtopp gbotp sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4
xcgn gtopn gbotn sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4

* phase 1: bottom plates track the input, top plates open first on ph1e
xs1bp vinp botp ph1 ph1b vdd vss sw_boot
xs1bn vinn botn ph1 ph1b vdd vss sw_boot
xs1tp vcmi topp ph1e ph1eb vdd vss sw_tg_lvt
xs1tn vcmi topn ph1e ph1eb vdd vss sw_tg_lvt

* phase 2 opens with the bottom plates on vcm (pv), so the input's half of the charge reaches the
* summing nodes before the reference's half: each kick is at most two thirds of u - v's
* sw_tg_lvt, as on the other mid-rail nodes: up to 2 kohm (ss_cold) on Cs1's 2 pF is a 4 ns time constant,
* so the 5.5 to 16.2 ns window moves most of the input's half; it need not settle, since the reference
* switch sets the plate again before phase 2 ends
xs2vp vcm botp pv pvb vdd vss sw_tg_lvt
xs2vn vcm botn pv pvb vdd vss sw_tg_lvt

* phase 2 then takes the references by the decision, q = 1 puts the p plate on refp
xs2pp refp botp dp dpb vdd vss sw_ref
xs2pn refn botp dn dnb vdd vss sw_ref
xs2np refn botn dp dpb vdd vss sw_ref
xs2nn refp botn dn dnb vdd vss sw_ref
xs2tp topp sumn ph2e ph2eb vdd vss sw_sum
xs2tn topn sump ph2e ph2eb vdd vss sw_sum

* resonator path: Cg samples x2 in phase 1 and dumps into the opposite summing node in phase 2
xsgbp x2p gbotp ph1 ph1b vdd vss sw_tg_lvt
xsgbn x2n gbotn ph1 ph1b vdd vss sw_tg_lvt
xsgtp vcmi gtopp ph1e ph1eb vdd vss sw_tg_lvt
xsgtn vcmi gtopn ph1e ph1eb vdd vss sw_tg_lvt
xsgvp vcm gbotp ph2 ph2b vdd vss sw_tg_lvt
xsgvn vcm gbotn ph2 ph2b vdd vss sw_tg_lvt
xsgsp gtopp sump ph2e ph2eb vdd vss sw_tg_lvt
xsgsn gtopn sumn ph2e ph2eb vdd vss sw_tg_lvt

* estimated wire loads: Cs1 plates run across the capacitor array, summing nodes to the OTA; Ci1's
* bottom plate (metal3, 63 um square, about 0.012 fF/um2 to substrate) lies on each output
Ccw_outp outp vss 50f
Ccw_outn outn vss 50f
Ccw_botp botp vss 20f
Ccw_botn botn vss 20f
Ccw_topp topp vss 10f
Ccw_topn topn vss 10f
Ccw_sump sump vss 10f
Ccw_sumn sumn vss 10f
Ccw_gbotp gbotp vss 5f
Ccw_gbotn gbotn vss 5f
Ccw_gtopp gtopp vss 5f
Ccw_gtopn gtopn vss 5f
.ends int1_net
