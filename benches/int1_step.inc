* set the period by rate
.param per = {1u - 0.75u*rate}
.param hp = {per/2}
* tighten reltol to 1e-5: the 0.01 % settling band is 38 uV of x1, and the default resolves only about
* 1 mV at 0.9 V
.option reltol=1e-5

* drive the supply and references
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Cdec vdd 0 1n
Vrefp refp_s 0 1.4
Rrefp refp_s refp 20
Crefp refp 0 200p
Vrefn refn_s 0 0.4
Rrefn refn_s refn 20
Crefn refn 0 200p
Vvcm vcm_s 0 0.9
Rvcm vcm_s vcm 20
Cvcm vcm 0 200p
Vvcmi vcmi_s 0 0.6
Rvcmi vcmi_s vcmi 20
Cvcmi vcmi 0 200p
Iref vsup iref 5u
Cref iref 0 1p
Vrate rate_s 0 {rate*vdd}
Rrate rate_s rate 1k

* drive the input at u = -0.5
Vinp vinp_s 0 0.65
Rinp vinp_s vinp 1k
Cinp vinp 0 10p
Vinn vinn_s 0 1.15
Rinn vinn_s vinn 1k
Cinn vinn 0 10p

* clock the phases in the clock table's order
Vph1 ph1_s 0 pulse(0 {vdd} 7.5n 1n 1n {hp-6n} {per})
Rph1 ph1_s ph1 50
Vph1b ph1b_s 0 pulse({vdd} 0 7.5n 1n 1n {hp-6n} {per})
Rph1b ph1b_s ph1b 50
Vph1e ph1e_s 0 pulse(0 {vdd} 7.5n 1n 1n {hp-7.5n} {per})
Rph1e ph1e_s ph1e 50
Vph1eb ph1eb_s 0 pulse({vdd} 0 7.5n 1n 1n {hp-7.5n} {per})
Rph1eb ph1eb_s ph1eb 50
Vph2 ph2_s 0 pulse(0 {vdd} {hp+7.5n} 1n 1n {hp-6n} {per})
Rph2 ph2_s ph2 50
Vph2b ph2b_s 0 pulse({vdd} 0 {hp+7.5n} 1n 1n {hp-6n} {per})
Rph2b ph2b_s ph2b 50
Vph2e ph2e_s 0 pulse(0 {vdd} {hp+7.5n} 1n 1n {hp-7.5n} {per})
Rph2e ph2e_s ph2e 50
Vph2eb ph2eb_s 0 pulse({vdd} 0 {hp+7.5n} 1n 1n {hp-7.5n} {per})
Rph2eb ph2eb_s ph2eb 50

* decide v = +1 in cycles 4 and 7, v = -1 in the others: q changes in phase 1, as from the comparator
Vq q_s 0 pwl(0 0 {3*per+20n} 0 {3*per+21n} {vdd} {4*per+20n} {vdd} {4*per+21n} 0 {6*per+20n} 0 {6*per+21n} {vdd} {7*per+20n} {vdd} {7*per+21n} 0)
Rq q_s q 50
Vqb qb_s 0 pwl(0 {vdd} {3*per+20n} {vdd} {3*per+21n} 0 {4*per+20n} 0 {4*per+21n} {vdd} {6*per+20n} {vdd} {6*per+21n} 0 {7*per+20n} 0 {7*per+21n} {vdd})
Rqb qb_s qb 50

* select the references and the vcm window in dacsel
xdac q qb ph2 dp dpb dn dnb pv pvb vdd 0 dacsel
Ccw_dp dp 0 10f
Ccw_dpb dpb 0 10f
Ccw_dn dn 0 10f
Ccw_dnb dnb 0 10f
Ccw_pv pv 0 10f
Ccw_pvb pvb 0 10f

* chop at fs/2, swapping just after phase 2 falls and before phase 1 rises, as the clock generator does
Vchop chop_s 0 pulse(0 {vdd} 4n 1n 1n {per-1n} {2*per})
Rchop chop_s chop 50
Vchopb chopb_s 0 pulse({vdd} 0 4n 1n 1n {per-1n} {2*per})
Rchopb chopb_s chopb 50

* run one int1 on the bias cell
xbias iref rate vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vdd 0 bias
xdut vinp vinn refp refn vcm vcm vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb chop chopb dp dpb dn dnb pv pvb
+ vbp1 vbpc1 vbnc1 vbn1 x1p x1n vdd 0 int1

* load x1 with int2's Cs2, 0.5 pF on vcmi
XCs2p cs2p vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCs2n cs2n vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl1p x1p cs2p ph1 ph1b vdd 0 sw_tg_lvt
xl1n x1n cs2n ph1 ph1b vdd 0 sw_tg_lvt
xl2p vcm cs2p ph2 ph2b vdd 0 sw_tg_lvt
xl2n vcm cs2n ph2 ph2b vdd 0 sw_tg_lvt
* load x1 with the summer's Cx1, 480 fF on its 0.8 pF node
XCx1p cx1p sumtp sky130_fd_pr__cap_mim_m3_1 W=15.34 L=15.34
XCx1n cx1n sumtn sky130_fd_pr__cap_mim_m3_1 W=15.34 L=15.34
XCstp sumtp 0 sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85
XCstn sumtn 0 sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85
xl3p x1p cx1p ph1 ph1b vdd 0 sw_tg_lvt
xl3n x1n cx1n ph1 ph1b vdd 0 sw_tg_lvt
xl4p vcm cx1p ph2 ph2b vdd 0 sw_tg_lvt
xl4n vcm cx1n ph2 ph2b vdd 0 sw_tg_lvt
xl5p vcm sumtp ph2e ph2eb vdd 0 sw_tg_lvt
xl5n vcm sumtn ph2e ph2eb vdd 0 sw_tg_lvt
* load x1 with its wire
Ccw_x1p x1p 0 20f
Ccw_x1n x1n 0 20f
* load the idle int2 bias lines
Cset2_p vbp2 0 10f
Cset2_n vbn2 0 10f

* record the last cycle, which holds the measured step
* cap steps at 0.5 ns: reltol sets the accuracy, and the fast corners cross the time-constant fit's band
* in 3 to 4 ns, which 1 ns steps sample only three times
.tran 0.5n {7*per} {6*per}

* start the summing nodes, outputs and cmfb from .ic: they have no DC path
.ic v(xdut.sump)=0.6 v(xdut.sumn)=0.6 v(x1p)=0.9 v(x1n)=0.9 v(xdut.xota.cmfb)=0.6
+ v(sumtp)=0.9 v(sumtn)=0.9

* include int1
.include ../spice/int1.spice
