gendualmod agreement run: -6 dBFS cosine at fs/50 from zero state, 20 + 200 cycles
* include the modulator and the bench sources
.include ../spice/gendualmod.spice
.include sources.inc

* run fast mode, 250 ns
.param rate = 1
.param period = {1u - 0.75u*rate}
.param ftone = {1 / (50*period)}

* drive u = 0.5 cos(2 pi ftone (t - tramp - 20 period)) differentially through 1 kohm, 10 pF at the pin
* the common mode ramps with the supply; the tone's phase puts its peak at the first sampling instant
* after the 20 start-up cycles, where the forced model takes the transistors' state
vinp_cm vinp_cm 0 pwl(0 0 {tramp} 0.9)
vinp_ac vinp_s vinp_cm sin(0 0.25 {ftone} 0 0 {90 - 360*ftone*(tramp + 20*period)})
rinp vinp_s vinp 1k
Cinp vinp 0 10p
vinn_cm vinn_cm 0 pwl(0 0 {tramp} 0.9)
vinn_ac vinn_s vinn_cm sin(0 -0.25 {ftone} 0 0 {90 - 360*ftone*(tramp + 20*period)})
rinn vinn_s vinn 1k
Cinn vinn 0 10p

* hold clk high (phase 1) through the supply ramp, so that nothing integrates before the first
* sampling instant: the first clk edge is a fall at tramp, and x1 starts from zero there
vclk_hold clk_r 0 pwl(0 0 {tramp} {vdd})
vclk clk_s clk_r pulse(0 {-vdd} {tramp} 1n 1n {period/2 - 1n} {period})
rclk clk_s clk 50
vrate rate_s 0 pwl(0 0 {tramp} {rate*vdd})
rrate rate_s rate 1k

* run the whole modulator
xdut vinp vinn refp refn vcm vcmi clk rate iref dout vdd 0 gendualmod

* run 20 + 200 cycles and a little, every node from 0 V
.tran 5n {tramp + 220.8*period} uic

* use Gear integration as in conv, every device evaluated in every iteration, and breakpoints across
* each strobe (the first clk edge is a fall at tramp): the solver once stepped across a strobe in one
* 0.5 ns step and let the comparator decide against a -55 mV input; with device bypass x1 read 9 to
* 14 mV away from a reltol 1e-5 run in the first cycles, without it 0.5 mV, at half the cost of reltol 1e-4
.option klu method=gear bypass=0
.param tfall = {tramp}
.include strobe_breaks.inc
* save only the vectors the measures read: the phases that mark the sampling instant and the strobe,
* the decision, both integrator outputs, the comparator input and the input
.save v(xdut.ph1e) v(xdut.phc) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sump) v(xdut.sumn)
+ v(vinp) v(vinn)
.control
* write the phases, dout, x1, x2, the comparator input and the input
set wr_singlescale
set wr_vecnames
run
let x1d = v(xdut.x1p) - v(xdut.x1n)
let x2d = v(xdut.x2p) - v(xdut.x2n)
let sumd = v(xdut.sump) - v(xdut.sumn)
let ud = v(vinp) - v(vinn)
wrdata agree.dat v(xdut.ph1e) v(xdut.phc) v(dout) x1d x2d sumd ud
.endc
.end
