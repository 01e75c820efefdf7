gendualmod idle current: clock stopped, taken from a transient
.include ../spice/gendualmod.spice
.include sources.inc

* inputs at mid-scale through the source impedance
vinp_s vinp_s 0 0.9
rinp vinp_s vinp 1k
Cinp vinp 0 10p
vinn_s vinn_s 0 0.9
rinn vinn_s vinn 1k
Cinn vinn 0 10p

* a few cycles to set every latch, then clk held low (phase 2)
vclk clk_s 0 pwl(0 0 10n 0 11n {vdd} 135n {vdd} 136n 0 260n 0 261n {vdd} 385n {vdd} 386n 0)
rclk clk_s clk 50
vrate rate_s 0 {rate*vdd}
rrate rate_s rate 1k

xdut vinp vinn refp refn vcm vcmi clk rate iref dout vdd 0 gendualmod

.tran 2n 3u
.control
run
meas tran ivdd avg i(vsup) from=2u to=3u
let idle_ua = -ivdd * 1e6
echo idle_ua = $&idle_ua
.endc
.end
