gendualmod rate step: vin = 0.5 V, fast, then slow with a 1 us clock, then fast again
* include the modulator and the bench sources
.include ../spice/gendualmod.spice
.include sources.inc

* drive the clock and the rate pin from the generated schedule: 20 fast cycles, 250 slow, 250 fast;
* each step starts with the rising clock edge that opens the first cycle at the new period, together
* with the rate source's 1 ns edge, so the last cycle at the old period is whole
.include rate_step_clock.inc

* hold a DC input through 1 kohm, 10 pF at the pin
.param vin = 0.5
vinp_s vinp_s 0 pwl(0 0 {tramp} {0.9 + vin/2})
rinp vinp_s vinp 1k
Cinp vinp 0 10p
vinn_s vinn_s 0 pwl(0 0 {tramp} {0.9 - vin/2})
rinn vinn_s vinn 1k
Cinn vinn 0 10p

* run the whole modulator
xdut vinp vinn refp refn vcm vcmi clk rate iref dout vdd 0 gendualmod

* start every node at 0 V, and stop just after the clock edge that takes the last bit
.tran 5n {tramp + clock_stop} uic

* use Gear integration: with trapezoidal steps of up to 5 ns the solver let the latches jump state
* (dout flipped inside phase 1 in up to 40 % of cycles); KLU is about 20 % faster here
* evaluate every device in every iteration: with device bypass the clock generator's strobe latch
* once cleared itself 0.36 ns early and sent a runt strobe (conv, ss_hot, cycle 9), and x1 read 2 to
* 14 mV away from a tight-tolerance run
.option klu method=gear bypass=0
* save only the vectors the measures read, with the main phases to show a clock change glitch
.save v(clk) v(dout) v(rate) v(vinp_s) v(vinn_s) v(xdut.ph1) v(xdut.ph2)
.control
* write clk, dout, the rate pin, the driven input and the main phases
set wr_singlescale
set wr_vecnames
run
let vind = v(vinp_s) - v(vinn_s)
wrdata rate_step.dat v(clk) v(dout) v(rate) vind v(xdut.ph1) v(xdut.ph2)
.endc
.end
