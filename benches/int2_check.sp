int2_check: integrator-2 charge transfer for a fixed x1 step

* drive the supply and common modes
Vdd vdd 0 {vdd}
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 20
Cvcm vcm 0 200p
Vvcmi vcmi_src 0 0.6
Rvcmi vcmi_src vcmi 20
Cvcmi vcmi 0 200p
Iref vdd iref 5u
Cref iref 0 1p
* select fast mode
Vrate rate_src 0 {vdd}
Rrate rate_src rate 1k

* clock at 4 MHz, high for phase 1
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Rclk clk_src clk 50

* step x1 to 0.1 V differential at 700 ns
* hold x1 at zero for three cycles first, which shows the drift; the step falls in phase 2, so the
* next phase 1 samples it
Vx1p x1p_src 0 pwl(0 0.9 699n 0.9 700n 0.95)
Rx1p x1p_src x1p 1k
Cx1p x1p 0 10p
Vx1n x1n_src 0 pwl(0 0.9 699n 0.9 700n 0.85)
Rx1n x1n_src x1n 1k
Cx1n x1n 0 10p

* run int2 on the clock generator and bias cell
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc chop chopb vdd 0 clkgen
* load the chopper clocks with ota1's switch gates, 0.45 pF each
xlchop chop 0 sky130_fd_pr__cap_mim_m3_1 W=14.6 L=14.6
xlchopb chopb 0 sky130_fd_pr__cap_mim_m3_1 W=14.6 L=14.6
xbias iref rate vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vdd 0 bias
xint2 x1p x1n vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbp2 vbpc2 vbnc2 vbn2 x2p x2n vdd 0 int2

* load x2 with the summer and int1's Cg
xsum vcm vcm x1p x1n x2p x2n ph1 ph1b ph2 ph2b ph2e ph2eb vcm sump sumn vdd 0 summer
Csum_p sump 0 10f
Csum_n sumn 0 10f
XCg_p x2p vcm sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43
XCg_n x2n vcm sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43
* load the idle int1 bias lines and phc
Cset1_p vbp1 0 10f
Cset1_n vbn1 0 10f
Cphc phc 0 10f

* start the summing and CMFB nodes from .ic: they have no DC path
.ic v(xint2.sump)=0.6 v(xint2.sumn)=0.6 v(x2p)=0.9 v(x2n)=0.9 v(xint2.xota.cmfb)=0.69

* include int2 and the summer
.include ../spice/int2.spice
.include ../spice/summer.spice

.control
* use one thread and named columns
set num_threads=1
set wr_singlescale
set wr_vecnames
* save the sampling phase, x1 and x2
save ph1e x1p x1n x2p x2n
* run ten cycles
tran 0.2n 2.5u
wrdata int2_check.dat v(ph1e) v(x1p) v(x1n) v(x2p) v(x2n)
.endc
.end
