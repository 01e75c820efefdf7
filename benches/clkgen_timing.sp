clkgen timing: edge order, gaps and supply current at 4 MHz and 1 MHz

* give each clock generator its own supply, so that each current reads alone
vddf vddf 0 {vdd}
vdds vdds 0 {vdd}

* clock one at 4 MHz, one at 1 MHz
vclkf clkf_s 0 pulse(0 {vdd} 20n 1n 1n 124n 250n)
rclkf clkf_s clkf 50
vclks clks_s 0 pulse(0 {vdd} 20n 1n 1n 499n 1000n)
rclks clks_s clks 50

* run one clock generator per rate
xfast clkf ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc vddf 0 clkgen
xslow clks sph1 sph1b sph1e sph1eb sph2 sph2b sph2e sph2eb sphc vdds 0 clkgen

* load the phases as the switch gates do: 0.5 pF main, 0.3 pF early phases and strobe
xl1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl2 ph1b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl3 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl4 ph2b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl5 ph1e 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl6 ph1eb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl7 ph2e 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl8 ph2eb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl9 phc 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xs1 sph1 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xs2 sph1b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xs3 sph2 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xs4 sph2b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xs5 sph1e 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xs6 sph1eb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xs7 sph2e 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xs8 sph2eb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xs9 sphc 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1

* run eight fast cycles, two slow
.tran 0.1n 2.05u
.control
* write the phases and supply currents
set wr_singlescale
set wr_vecnames
run
let iddf = -i(vddf)
let idds = -i(vdds)
wrdata clkgen_timing.dat v(clkf) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) v(phc) iddf v(clks) v(sphc) idds
.endc
.end
