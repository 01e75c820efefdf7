summer weights: u, x1 and x2 stepped one at a time

* drive the supply
vsup vdd 0 {vdd}

* drive vcm through its pin impedance
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 20
Cvcm vcm 0 200p

* clock the phases through clkgen at 4 MHz
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
rclk clk_s clk 50
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc chop chopb vdd 0 clkgen
* load the chopper clocks with ota1's switch gates, 0.45 pF each
xlchop chop 0 sky130_fd_pr__cap_mim_m3_1 W=14.6 L=14.6
xlchopb chopb 0 sky130_fd_pr__cap_mim_m3_1 W=14.6 L=14.6

* load the phases as the rest of the modulator: 0.5 pF main, 0.3 pF early
xl1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl2 ph1b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl3 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl4 ph2b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl5 ph1e 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl6 ph1eb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl7 ph2e 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl8 ph2eb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1

* change each input in phase 2, before the strobe it serves
* step u to +-0.8 V for strobes 2 and 3
vup up_s 0 pwl(0 0.9 416n 0.9 417n 1.3 666n 1.3 667n 0.5 916n 0.5 917n 0.9)
rup up_s up 1k
Cup up 0 10p
vun un_s 0 pwl(0 0.9 416n 0.9 417n 0.5 666n 0.5 667n 1.3 916n 1.3 917n 0.9)
run un_s un 1k
Cun un 0 10p
* step x1 to +-0.2 V for strobes 4 and 5
vx1p x1p_s 0 pwl(0 0.9 916n 0.9 917n 1.0 1166n 1.0 1167n 0.8 1416n 0.8 1417n 0.9)
rx1p x1p_s x1p 1k
Cx1p x1p 0 10p
vx1n x1n_s 0 pwl(0 0.9 916n 0.9 917n 0.8 1166n 0.8 1167n 1.0 1416n 1.0 1417n 0.9)
rx1n x1n_s x1n 1k
Cx1n x1n 0 10p
* step x2 to +-0.2 V for strobes 6 and 7
vx2p x2p_s 0 pwl(0 0.9 1416n 0.9 1417n 1.0 1666n 1.0 1667n 0.8)
rx2p x2p_s x2p 1k
Cx2p x2p 0 10p
vx2n x2n_s 0 pwl(0 0.9 1416n 0.9 1417n 0.8 1666n 0.8 1667n 1.0)
rx2n x2n_s x2n 1k
Cx2n x2n 0 10p

* load the summer with the comparator
xsum up un x1p x1n x2p x2n ph1 ph1b ph2 ph2b ph2e ph2eb vcm outp outn vdd 0 summer
xcmp outp outn phc q qb vdd 0 cmp
Cw_outp outp 0 5f
Cw_outn outn 0 5f
* start the SR latch with q low
.ic v(q)=0

* include the summer
.include ../spice/summer.spice

* run seven strobes
.tran 0.1n 1.92u
.control
* write the summer output and the inputs
set wr_singlescale
set wr_vecnames
run
let outd = v(outp) - v(outn)
let ud = v(up) - v(un)
let x1d = v(x1p) - v(x1n)
let x2d = v(x2p) - v(x2n)
wrdata summer.dat v(phc) outd ud x1d x2d
.endc
.end
