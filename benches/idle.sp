gendualmod idle current: clock stopped, taken from a transient
* include the modulator and the bench sources
.include ../spice/gendualmod.spice
.include sources.inc

* hold the input at mid-scale
vinp_s vinp_s 0 pwl(0 0 {tramp} 0.9)
rinp vinp_s vinp 1k
Cinp vinp 0 10p
vinn_s vinn_s 0 pwl(0 0 {tramp} 0.9)
rinn vinn_s vinn 1k
Cinn vinn 0 10p

* clock eight cycles to set every latch and common mode, then hold clk low (phase 2)
vclk clk_s 0 pulse(0 {vdd} {tramp} 1n 1n 124n 250n 8)
rclk clk_s clk 50
vrate rate_s 0 pwl(0 0 {tramp} {rate*vdd})
rrate rate_s rate 1k

* run the whole modulator
xdut vinp vinn refp refn vcm vcmi clk rate iref dout vdd 0 gendualmod

* run 4 us after the ramp, every node from 0 V
.tran 5n {tramp + 4u} uic

* use Gear integration: with trapezoidal steps of up to 5 ns the solver let the latches jump state
* (dout flipped inside phase 1 in up to 40 % of cycles); KLU is about 20 % faster here
* bypass devices whose terminal voltages have not moved: the conv deck's x1 samples and dout
* edges agree with a full evaluation within 0.2 mV and 0.01 ns
.option klu method=gear bypass=1
* save only the vectors the measures read
.save i(vsup)
.control
* average the supply current over the last microsecond
run
meas tran ivdd avg i(vsup) from=4u to=5u
let idle_ua = -ivdd * 1e6
echo idle_ua = $&idle_ua
.endc
.end
