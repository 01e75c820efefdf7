* integrator 2 network

* switched-capacitor network of integrator 2; sump, sumn, outp and outn are the OTA's pins
.subckt int2_net inp inn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b sump sumn outp outn vdd vss

* Cs2 0.5 pF and Ci2 1.5 pF per side, b2 = 1/3; top plates on the summing-node side
xcs2p topp botp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xcs2n topn botn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xci2p sumn outp sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
xci2n sump outn sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24

* phase 1: bottom plates sample x1, top plates on vcmi until ph1e opens
xs1bp inp botp ph1 ph1b vdd vss sw_tg_lvt
xs1bn inn botn ph1 ph1b vdd vss sw_tg_lvt
xs1tp vcmi topp ph1e ph1eb vdd vss sw_tg_lvt
xs1tn vcmi topn ph1e ph1eb vdd vss sw_tg_lvt

* phase 2: bottom plates to vcm, the p capacitor into the summing node that feeds outp
xs2bp vcm botp ph2 ph2b vdd vss sw_tg_lvt
xs2bn vcm botn ph2 ph2b vdd vss sw_tg_lvt
xs2tp sumn topp ph2 ph2b vdd vss sw_tg_lvt
xs2tn sump topn ph2 ph2b vdd vss sw_tg_lvt

* wire loads
Ccw_botp botp vss 5f
Ccw_botn botn vss 5f
Ccw_topp topp vss 5f
Ccw_topn topn vss 5f
Ccw_sump sump vss 5f
Ccw_sumn sumn vss 5f
.ends int2_net
