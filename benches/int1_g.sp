int1_g: signed resonator coefficient g of integrator 1

* set the period by rate
.param per = {1u - 0.75u*rate}
.param hp = {per/2}
* tighten reltol to 1e-5: the Cg signal is about 0.36 mV, and the default resolves only about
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

* hold the input at u = 0
Vinp vinp_s 0 0.9
Rinp vinp_s vinp 1k
Cinp vinp 0 10p
Vinn vinn_s 0 0.9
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

* alternate the decision from v = -1: q changes in phase 1, as from the comparator
Vq q_s 0 pwl(0 0 {1*per+20n} 0 {1*per+21n} {vdd} {2*per+20n} {vdd} {2*per+21n} 0 {3*per+20n} 0 {3*per+21n} {vdd} {4*per+20n} {vdd} {4*per+21n} 0 {5*per+20n} 0 {5*per+21n} {vdd} {6*per+20n} {vdd} {6*per+21n} 0)
Rq q_s q 50
Vqb qb_s 0 pwl(0 {vdd} {1*per+20n} {vdd} {1*per+21n} 0 {2*per+20n} 0 {2*per+21n} {vdd} {3*per+20n} {vdd} {3*per+21n} 0 {4*per+20n} 0 {4*per+21n} {vdd} {5*per+20n} {vdd} {5*per+21n} 0 {6*per+20n} 0 {6*per+21n} {vdd})
Rqb qb_s qb 50

* select the references and the vcm window in dacsel
xdac q qb ph2 dp dpb dn dnb pv pvb vdd 0 dacsel
Ccw_dp dp 0 10f
Ccw_dpb dpb 0 10f
Ccw_dn dn 0 10f
Ccw_dnb dnb 0 10f
Ccw_pv pv 0 10f
Ccw_pvb pvb 0 10f

* flip x2 from +0.3 to -0.3 V in phase 2 of cycle 3, while Cg's bottom plate is on vcm
Vx2p x2p_s 0 pwl(0 1.05 {3*per+hp+20n} 1.05 {3*per+hp+21n} 0.75)
Rx2p x2p_s x2p 1k
Cx2p x2p 0 10p
Vx2n x2n_s 0 pwl(0 0.75 {3*per+hp+20n} 0.75 {3*per+hp+21n} 1.05)
Rx2n x2n_s x2n 1k
Cx2n x2n 0 10p

* chop at fs/2, swapping just after phase 1 rises
Vchop chop_s 0 pulse(0 {vdd} 9n 1n 1n {per-1n} {2*per})
Rchop chop_s chop 50
Vchopb chopb_s 0 pulse({vdd} 0 9n 1n 1n {per-1n} {2*per})
Rchopb chopb_s chopb 50

* run one int1 on the bias cell
xbias iref rate vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vdd 0 bias
xdut vinp vinn refp refn x2p x2n vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb chop chopb dp dpb dn dnb pv pvb
+ vbp1 vbpc1 vbnc1 vbn1 x1p x1n vdd 0 int1

* load x1 with int2's Cs2 and the summer's Cx1, lumped
XClp x1p vcm sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCln x1n vcm sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
* load the idle int2 bias lines
Ccw_vbp2 vbp2 0 10f
Ccw_vbn2 vbn2 0 10f

* run six and a half cycles
* cap steps at 1 ns: reltol sets the accuracy, and against 0.2 ns g moves by 0.08 ppm at tt
.tran 1n {6*per+hp+10n}

* start the summing nodes, outputs and cmfb from .ic: they have no DC path
.ic v(xdut.sump)=0.6 v(xdut.sumn)=0.6 v(x1p)=0.9 v(x1n)=0.9 v(xdut.xota.cmfb)=0.6

* include int1
.include ../spice/int1.spice

.control
* use one thread and named columns
set num_threads=1
set wr_singlescale
set wr_vecnames
* save x1 and the sampling phase
save v(x1p) v(x1n) v(ph1e)
run
* write x1 for the post script
let x1 = v(x1p) - v(x1n)
wrdata int1_g.dat v(ph1e) x1
.endc
.end
