gendualmod overload recovery: -6 dBFS tone, 1.2 times full scale for 50 cycles, tone again
* include the modulator and the bench sources
.include ../spice/gendualmod.spice
.include sources.inc

* default to fast mode; a run may set rate = 0
* set the period by mode, 250 ns fast and 1 us slow, and the tone at clock / 50
.param rate = 1
.param period = {1u - 0.75u*rate}
.param fin = {1/(50*period)}

* count the cycles of each stretch: tone, overload, tone again; the tone and the overload must each
* last a whole number of tone periods (50 cycles), or the tone sources below do not cancel
.param tone_cycles = 150
.param over_cycles = 50
.param after_cycles = 150

* start the tone, the overload and the return in the middle of phase 2, when no switch connects the
* pins, so every sampling instant sees a settled level; 50 sampling instants see the overload
.param t_start = {tramp + 0.75*period}
.param t_over = {t_start + tone_cycles*period}
.param t_back = {t_over + over_cycles*period}

* drive u = 0.5 sin(2 pi fin (t - t_start)) differentially about 0.9 V through 1 kohm, 10 pF at the pin,
* with vinp = 0.9 + u/2 and vinn = 0.9 - u/2, and u = +1.2 V from t_over to t_back
* sum three tone sources with a level source: a sine source holds 0 until its delay, so the second cancels
* the tone from t_over and the third restores it from t_back; each starts on a zero crossing of the tone
* a behavioural source for u cost 5.8 times the Newton iterations of these linear sources
vinp_m vinp_m 0 pwl(0 0 {tramp} 0.9 {t_over} 0.9 {t_over + 1n} 1.5 {t_back} 1.5 {t_back + 1n} 0.9)
vinp_a vinp_a vinp_m sin(0 0.25 {fin} {t_start})
vinp_b vinp_b vinp_a sin(0 -0.25 {fin} {t_over})
vinp_s vinp_s vinp_b sin(0 0.25 {fin} {t_back})
rinp vinp_s vinp 1k
Cinp vinp 0 10p
vinn_m vinn_m 0 pwl(0 0 {tramp} 0.9 {t_over} 0.9 {t_over + 1n} 0.3 {t_back} 0.3 {t_back + 1n} 0.9)
vinn_a vinn_a vinn_m sin(0 -0.25 {fin} {t_start})
vinn_b vinn_b vinn_a sin(0 0.25 {fin} {t_over})
vinn_s vinn_s vinn_b sin(0 -0.25 {fin} {t_back})
rinn vinn_s vinn 1k
Cinn vinn 0 10p

* start the clock after the supply ramp
vclk clk_s 0 pulse(0 {vdd} {tramp} 1n 1n {period/2 - 1n} {period})
rclk clk_s clk 50
vrate rate_s 0 pwl(0 0 {tramp} {rate*vdd})
rrate rate_s rate 1k

* set solver breakpoints across each strobe, from the clock's first falling edge
.param tfall = {tramp + period/2}
.include strobe_breaks.inc

* run the whole modulator
xdut vinp vinn refp refn vcm vcmi clk rate iref dout vdd 0 gendualmod

* start every node at 0 V, and stop just after the clock edge that takes the last bit
.tran 5n {tramp + (1 + tone_cycles + over_cycles + after_cycles + 0.4)*period} uic

* use Gear integration: with trapezoidal steps of up to 5 ns the solver let the latches jump state
* (dout flipped inside phase 1 in up to 40 % of cycles); KLU is about 20 % faster here
* evaluate every device in every iteration: with device bypass the clock generator's strobe latch
* once cleared itself 0.36 ns early and sent a runt strobe (conv, ss_hot, cycle 9), and x1 read 2 to
* 14 mV away from a tight-tolerance run
.option klu method=gear bypass=0
* save only the vectors the measures read
.save v(clk) v(dout) v(vinp_s) v(vinn_s) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.control
* write clk, dout, the input and both states
set wr_singlescale
set wr_vecnames
run
let u = v(vinp_s) - v(vinn_s)
let x1d = v(xdut.x1p) - v(xdut.x1n)
let x2d = v(xdut.x2p) - v(xdut.x2n)
wrdata overload.dat v(clk) v(dout) u x1d x2d
.endc
.end
