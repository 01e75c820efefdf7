gendualmod conversion: DC input, 20 + 200 cycles
.include ../spice/gendualmod.spice
.include sources.inc

* differential input: 1 kohm per side, 10 pF at the pin
vinp_s vinp_s 0 pwl(0 0 {tramp} {0.9 + vin/2})
rinp vinp_s vinp 1k
Cinp vinp 0 10p
vinn_s vinn_s 0 pwl(0 0 {tramp} {0.9 - vin/2})
rinn vinn_s vinn 1k
Cinn vinn 0 10p

* fast mode unless a run sets rate = 0; clock period by mode: 250 ns fast, 1 us slow
.param rate = 1
.param period = {1u - 0.75u*rate}

* clock: 50 ohm, 1 ns edges
vclk clk_s 0 pulse(0 {vdd} {tramp} 1n 1n {period/2 - 1n} {period})
rclk clk_s clk 50
vrate rate_s 0 pwl(0 0 {tramp} {rate*vdd})
rrate rate_s rate 1k

xdut vinp vinn refp refn vcm vcmi clk rate iref dout vdd 0 gendualmod

* every node starts at 0 V, as in the startup bench
.tran 5n {tramp + 220.4*period} uic

* Gear integration: with trapezoidal steps of up to 5 ns the solver let the latches jump state
* (dout flipped inside phase 1 in up to 40 % of cycles); KLU is about 20 % faster here
.option klu method=gear bypass=1
* device bypass skips a model evaluation whose terminal voltages have not moved; the conv
* deck's x1 samples and dout edges agree with a full evaluation within 0.2 mV and 0.01 ns
* keep only the vectors the measures read
.save v(clk) v(dout) v(xdut.x1p) v(xdut.x1n)
.control
set wr_singlescale
set wr_vecnames
run
let x1d = v(xdut.x1p) - v(xdut.x1n)
wrdata conv.dat v(clk) v(dout) x1d
.endc
.end
