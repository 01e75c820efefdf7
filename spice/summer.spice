* passive feed-forward summer

.subckt summer up un x1p x1n x2p x2n ph1 ph1b ph2 ph2b ph2e ph2eb vcm outp outn vdd vss

* p side: 1 + 8 + 12 units on the top plate outp
* unit 60 fF: W = L = 5.33 um; top plates (c0) on outp, the node with the least parasitic
xcp1 outp bup sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp2 outp bx1p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp3 outp bx1p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp4 outp bx1p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp5 outp bx1p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp6 outp bx1p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp7 outp bx1p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp8 outp bx1p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp9 outp bx1p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp10 outp bx2p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp11 outp bx2p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp12 outp bx2p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp13 outp bx2p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp14 outp bx2p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp15 outp bx2p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp16 outp bx2p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp17 outp bx2p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp18 outp bx2p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp19 outp bx2p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp20 outp bx2p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcp21 outp bx2p sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33

* p side: bottom plates on the inputs in phase 1, on vcm in phase 2; one switch size, so
* 12 units settle in 5 tau < 25 ns at ss_cold; outp to vcm in phase 2, opened first by ph2e
xs1bup up bup ph1 ph1b vdd vss sw_tg_lvt
xs2bup vcm bup ph2 ph2b vdd vss sw_tg_lvt
xs1bx1p x1p bx1p ph1 ph1b vdd vss sw_tg_lvt
xs2bx1p vcm bx1p ph2 ph2b vdd vss sw_tg_lvt
xs1bx2p x2p bx2p ph1 ph1b vdd vss sw_tg_lvt
xs2bx2p vcm bx2p ph2 ph2b vdd vss sw_tg_lvt
xrp vcm outp ph2e ph2eb vdd vss sw_tg_lvt

* n side: 1 + 8 + 12 units on the top plate outn
* unit 60 fF: W = L = 5.33 um; top plates (c0) on outn, the node with the least parasitic
xcn1 outn bun sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn2 outn bx1n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn3 outn bx1n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn4 outn bx1n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn5 outn bx1n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn6 outn bx1n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn7 outn bx1n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn8 outn bx1n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn9 outn bx1n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn10 outn bx2n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn11 outn bx2n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn12 outn bx2n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn13 outn bx2n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn14 outn bx2n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn15 outn bx2n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn16 outn bx2n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn17 outn bx2n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn18 outn bx2n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn19 outn bx2n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn20 outn bx2n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33
xcn21 outn bx2n sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33

* n side: bottom plates on the inputs in phase 1, on vcm in phase 2; one switch size, so
* 12 units settle in 5 tau < 25 ns at ss_cold; outn to vcm in phase 2, opened first by ph2e
xs1bun un bun ph1 ph1b vdd vss sw_tg_lvt
xs2bun vcm bun ph2 ph2b vdd vss sw_tg_lvt
xs1bx1n x1n bx1n ph1 ph1b vdd vss sw_tg_lvt
xs2bx1n vcm bx1n ph2 ph2b vdd vss sw_tg_lvt
xs1bx2n x2n bx2n ph1 ph1b vdd vss sw_tg_lvt
xs2bx2n vcm bx2n ph2 ph2b vdd vss sw_tg_lvt
xrn vcm outn ph2e ph2eb vdd vss sw_tg_lvt

* estimated wire loads: the x2 bottom plate spans 12 units
Ccw_bup bup vss 5f
Ccw_bx1p bx1p vss 10f
Ccw_bx2p bx2p vss 15f
Ccw_bun bun vss 5f
Ccw_bx1n bx1n vss 10f
Ccw_bx2n bx2n vss 15f
.ends summer
