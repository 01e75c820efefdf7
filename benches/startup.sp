gendualmod start-up: supply ramp from 0 V with every node at 0 V
* include the modulator and the bench sources
.include ../spice/gendualmod.spice
.include sources.inc

* set the period by mode, 250 ns fast and 1 us slow
.param period = {1u - 0.75u*rate}

* hold the input at zero, mid-scale
vinp_s vinp_s 0 pwl(0 0 {tramp} 0.9)
rinp vinp_s vinp 1k
Cinp vinp 0 10p
vinn_s vinn_s 0 pwl(0 0 {tramp} 0.9)
rinn vinn_s vinn 1k
Cinn vinn 0 10p

* start the clock once the supply is up; rate is a static level
vclk clk_s 0 pulse(0 {vdd} {tramp} 1n 1n {period/2 - 1n} {period})
rclk clk_s clk 50
vrate rate_s 0 pwl(0 0 {tramp} {rate*vdd})
rrate rate_s rate 1k

* set solver breakpoints across each strobe, from the clock's first falling edge
.param tfall = {tramp + period/2}
.include strobe_breaks.inc

* run the whole modulator
xdut vinp vinn refp refn vcm vcmi clk rate iref dout vdd 0 gendualmod

* run 30 cycles, every node from 0 V
.tran 5n {tramp + 30*period} uic

* use Gear integration: with trapezoidal steps of up to 5 ns the solver let the latches jump state
* (dout flipped inside phase 1 in up to 40 % of cycles); KLU is about 20 % faster here
* evaluate every device in every iteration: with device bypass the clock generator's strobe latch
* once cleared itself 0.36 ns early and sent a runt strobe (conv, ss_hot, cycle 9), and x1 read 2 to
* 14 mV away from a tight-tolerance run
.option klu method=gear bypass=0
* save only the vectors the measures read
.save v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.control
* write clk, dout and the levels of x1 and x2
set wr_singlescale
set wr_vecnames
run
let x1cm = (v(xdut.x1p) + v(xdut.x1n)) / 2
let x2cm = (v(xdut.x2p) + v(xdut.x2n)) / 2
let x1d = v(xdut.x1p) - v(xdut.x1n)
let x2d = v(xdut.x2p) - v(xdut.x2n)
wrdata startup.dat v(clk) v(dout) x1cm x2cm x1d x2d
.endc
.end
