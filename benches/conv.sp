gendualmod conversion: fast mode, DC input, 20 + 200 cycles
.include ../spice/gendualmod.spice
.include sources.inc

* differential input: 1 kohm per side, 10 pF at the pin
vinp_s vinp_s 0 pwl(0 0 {tramp} {0.9 + vin/2})
rinp vinp_s vinp 1k
Cinp vinp 0 10p
vinn_s vinn_s 0 pwl(0 0 {tramp} {0.9 - vin/2})
rinn vinn_s vinn 1k
Cinn vinn 0 10p

* 4 MHz clock, 50 ohm, 1 ns edges; fast mode
vclk clk_s 0 pulse(0 {vdd} {tramp} 1n 1n 124n 250n)
rclk clk_s clk 50
vrate rate_s 0 pwl(0 0 {tramp} {vdd})
rrate rate_s rate 1k

xdut vinp vinn refp refn vcm vcmi clk rate iref dout vdd 0 gendualmod

* every node starts at 0 V, as in the startup bench
.tran 5n {tramp + 55.1u} uic

* Gear integration: with trapezoidal steps of up to 5 ns the solver let the latches jump state
* (dout flipped inside phase 1 in up to 40 % of cycles); KLU is about 20 % faster here
.option klu method=gear
.control
set wr_singlescale
set wr_vecnames
run
let x1d = v(xdut.x1p) - v(xdut.x1n)
wrdata conv.dat v(clk) v(dout) x1d
.endc
.end
