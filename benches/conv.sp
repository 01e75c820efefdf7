gendualmod conversion: DC input, 20 + 200 cycles
* include the modulator and the bench sources
.include ../spice/gendualmod.spice
.include sources.inc

* drive the input through 1 kohm, 10 pF at the pin
vinp_s vinp_s 0 pwl(0 0 {tramp} {0.9 + vin/2})
rinp vinp_s vinp 1k
Cinp vinp 0 10p
vinn_s vinn_s 0 pwl(0 0 {tramp} {0.9 - vin/2})
rinn vinn_s vinn 1k
Cinn vinn 0 10p

* default to fast mode; a run may set rate = 0
* set the period by mode, 250 ns fast and 1 us slow
.param rate = 1
.param period = {1u - 0.75u*rate}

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

* start every node at 0 V, as in the startup bench
.tran 5n {tramp + 220.4*period} uic

* use Gear integration: with trapezoidal steps of up to 5 ns the solver let the latches jump state
* (dout flipped inside phase 1 in up to 40 % of cycles); KLU is about 20 % faster here
* evaluate every device in every iteration: with device bypass the clock generator's strobe latch
* once cleared itself 0.36 ns early and sent a runt strobe (conv, ss_hot, cycle 9), and x1 read 2 to
* 14 mV away from a tight-tolerance run
.option klu method=gear bypass=0
* save only the vectors the measures read
.save v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.phc) v(xdut.sump) v(xdut.sumn)
.control
* write clk, dout, x1, the strobe and the comparator input
set wr_singlescale
set wr_vecnames
run
let x1d = v(xdut.x1p) - v(xdut.x1n)
let sumd = v(xdut.sump) - v(xdut.sumn)
wrdata conv.dat v(clk) v(dout) x1d v(xdut.phc) sumd
.endc
.end
