int1_g: resonator coefficient g and charge loss of integrator 1 as loaded in the modulator

* set the period by rate
.param per = {1u - 0.75u*rate}
.param hp = {per/2}
* start the clock after 10 ns and the patterns after two cycles
.param tclk = 10n
.param tpat = {tclk + 2*per}
* tighten reltol to 1e-4: the Cg signal is about 0.18 mV a cycle, and the default resolves only about
* 1 mV at 0.9 V; at tt, fast, g and the loss read within 4 ppm of a run at 1e-5, at half its CPU time
* use Gear integration, as the modulator decks do: trapezoidal steps read the loss 260 ppm higher at tt,
* fast, with a 7 uV fit residual that reltol 1e-5 did not lower, against 1.3 uV with Gear at 1e-5
.option reltol=1e-4 klu method=gear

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

* hold the input at u = -0.5 V
Vinp vinp_s 0 0.65
Rinp vinp_s vinp 1k
Cinp vinp 0 10p
Vinn vinn_s 0 1.15
Rinn vinn_s vinn 1k
Cinn vinn 0 10p

* clock the clock generator, 50 ohm with 1 ns edges
Vclk clk_s 0 pulse(0 {vdd} {tclk} 1n 1n {hp-1n} {per})
Rclk clk_s clk 50

* decide v = +1, -1, -1, -1 from the third cycle on: q changes 2 ns after clk falls, after the strobe
* and before phase 2, through 200 ohm as from the comparator's latch
Vq q_s 0 pwl(0 0 {hp+2n} 0 {hp+2.5n} {vdd} {per+hp+2n} {vdd} {per+hp+2.5n} 0 {4*per} 0) td={tpat} r=0
Rq q_s q 200
Vqb qb_s 0 pwl(0 {vdd} {hp+2n} {vdd} {hp+2.5n} 0 {per+hp+2n} 0 {per+hp+2.5n} {vdd} {4*per} {vdd}) td={tpat} r=0
Rqb qb_s qb 200

* hold x2 at +0.3 V for four cycles and at -0.3 V for four, flipping in phase 2, while Cg's and the
* summer's bottom plates are on vcm; 1 kohm with 10 pF stands for ota2's output
Vx2p x2p_s 0 pwl(0 1.05 {3*per+hp+20n} 1.05 {3*per+hp+21n} 0.75 {7*per+hp+20n} 0.75 {7*per+hp+21n} 1.05 {8*per} 1.05) td={tpat} r=0
Rx2p x2p_s x2p 1k
Cx2p x2p 0 10p
Vx2n x2n_s 0 pwl(0 0.75 {3*per+hp+20n} 0.75 {3*per+hp+21n} 1.05 {7*per+hp+20n} 1.05 {7*per+hp+21n} 0.75 {8*per} 0.75) td={tpat} r=0
Rx2n x2n_s x2n 1k
Cx2n x2n 0 10p

* clocks, bias and the reference selection of the modulator
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc chop chopb vdd 0 clkgen
xbias iref rate vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vdd 0 bias
xdac q qb ph2 dp dpb dn dnb pv pvb vdd 0 dacsel

* integrator 1
xdut vinp vinn refp refn x2p x2n vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb chop chopb dp dpb dn dnb pv pvb
+ vbp1 vbpc1 vbnc1 vbn1 x1p x1n vdd 0 int1

* load x1 as the modulator does: int2's network, whose summing nodes sit on vcmi in place of ota2's
* virtual ground, and the summer with the comparator on its outputs
xload2 x1p x1n vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b vcmi vcmi x2p x2n vdd 0 int2_net
xsum vinp vinn x1p x1n x2p x2n ph1 ph1b ph2 ph2b ph2e ph2eb vcm sump sumn vdd 0 summer
xcmp sump sumn phc dout doutb vdd 0 cmp
Ccw_dout dout 0 10f
Ccw_doutb doutb 0 10f

* estimated wire loads of the modulator's nets
Ccw_x1p x1p 0 20f
Ccw_x1n x1n 0 20f
Ccw_x2p x2p 0 20f
Ccw_x2n x2n 0 20f
Ccw_sump sump 0 5f
Ccw_sumn sumn 0 5f
Ccw_dp dp 0 10f
Ccw_dpb dpb 0 10f
Ccw_dn dn 0 10f
Ccw_dnb dnb 0 10f
Ccw_pv pv 0 10f
Ccw_pvb pvb 0 10f
Ccw_ph1 ph1 0 30f
Ccw_ph1b ph1b 0 30f
Ccw_ph1e ph1e 0 30f
Ccw_ph1eb ph1eb 0 30f
Ccw_ph2 ph2 0 30f
Ccw_ph2b ph2b 0 30f
Ccw_ph2e ph2e 0 30f
Ccw_ph2eb ph2eb 0 30f
Ccw_phc phc 0 10f
Ccw_chop chop 0 20f
Ccw_chopb chopb 0 20f
Ccw_vbp1 vbp1 0 10f
Ccw_vbpc1 vbpc1 0 10f
Ccw_vbnc1 vbnc1 0 10f
Ccw_vbn1 vbn1 0 10f
Ccw_vbp2 vbp2 0 10f
Ccw_vbn2 vbn2 0 10f

* run two start-up cycles and eight measured ones, to the sampling instant after the last
.tran 5n {tpat + 8*per + hp + 5n}

* start the summing nodes, outputs and cmfb from .ic, x1 at -0.125 V, so that the pattern swings it
* from -0.25 to +0.125 V
.ic v(xdut.sump)=0.6 v(xdut.sumn)=0.6 v(x1p)=0.8375 v(x1n)=0.9625 v(xdut.xota.cmfb)=0.6
+ v(sump)=0.9 v(sumn)=0.9

* include integrator 1, int2's network and the summer
.include ../spice/int1.spice
.include ../spice/int2_net.spice
.include ../spice/summer.spice

.control
* use one thread and named columns
set num_threads=1
set wr_singlescale
set wr_vecnames
* save the sampling phase, x1, x2, the decision and the chopper clock
save v(ph1e) v(x1p) v(x1n) v(x2p) v(x2n) v(q) v(chop)
run
* write them for the post script
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
wrdata int1_g.dat v(ph1e) x1 x2 v(q) v(chop)
.endc
.end
