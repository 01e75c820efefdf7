clkgen timing: edge order, gaps, chopper clock and supply current at 4 MHz and 1 MHz

* give each clock generator its own supply, so that each current reads alone
vddf vddf 0 {vdd}
vdds vdds 0 {vdd}
* ramp a third one's supply from 0 V, to start the divider from no state
vddr vddr 0 pwl(0 0 300n {vdd})

* clock one at 4 MHz, one at 1 MHz
vclkf clkf_s 0 pulse(0 {vdd} 20n 1n 1n 124n 250n)
rclkf clkf_s clkf 50
vclks clks_s 0 pulse(0 {vdd} 20n 1n 1n 499n 1000n)
rclks clks_s clks 50
vclkr clkr_s 0 pulse(0 {vdd} 20n 1n 1n 124n 250n)
rclkr clkr_s clkr 50

* run one clock generator per rate, and one at 4 MHz on the ramped supply
xfast clkf ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc chop chopb vddf 0 clkgen
xslow clks sph1 sph1b sph1e sph1eb sph2 sph2b sph2e sph2eb sphc schop schopb vdds 0 clkgen
xramp clkr rph1 rph1b rph1e rph1eb rph2 rph2b rph2e rph2eb rphc rchop rchopb vddr 0 clkgen

* load the phases as the switch gates do: 0.5 pF main, 0.3 pF early phases and strobe, 0.45 pF chopper clock
xl1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl2 ph1b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl3 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl4 ph2b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl5 ph1e 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl6 ph1eb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl7 ph2e 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl8 ph2eb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl9 phc 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl10 chop 0 sky130_fd_pr__cap_mim_m3_1 W=14.6 L=14.6
xl11 chopb 0 sky130_fd_pr__cap_mim_m3_1 W=14.6 L=14.6
xs1 sph1 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xs2 sph1b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xs3 sph2 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xs4 sph2b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xs5 sph1e 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xs6 sph1eb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xs7 sph2e 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xs8 sph2eb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xs9 sphc 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xs10 schop 0 sky130_fd_pr__cap_mim_m3_1 W=14.6 L=14.6
xs11 schopb 0 sky130_fd_pr__cap_mim_m3_1 W=14.6 L=14.6
xr1 rph1 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xr2 rph1b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xr3 rph2 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xr4 rph2b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xr5 rph1e 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xr6 rph1eb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xr7 rph2e 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xr8 rph2eb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xr9 rphc 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xr10 rchop 0 sky130_fd_pr__cap_mim_m3_1 W=14.6 L=14.6
xr11 rchopb 0 sky130_fd_pr__cap_mim_m3_1 W=14.6 L=14.6

* run eight fast cycles, two slow
.tran 0.1n 2.05u
.control
* simulate on one thread
set num_threads=1
* write the phases, chopper clocks and supply currents
set wr_singlescale
set wr_vecnames
run
let iddf = -i(vddf)
let idds = -i(vdds)
wrdata clkgen_timing.dat v(clkf) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) v(phc) v(chop) v(chopb) iddf v(clks) v(sph1) v(sph1e) v(sph2) v(sph2e) v(sphc) v(schop) v(schopb) idds v(vddr) v(rph1) v(rph2) v(rchop) v(rchopb)
.endc
.end
