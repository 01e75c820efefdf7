cmp offset: slow differential ramp up and back down at the summer's source impedance

vsup vdd 0 {vdd}

* common mode: 20 ohm with 200 pF at the pin
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 20
Cvcm vcm 0 200p

* phases at clkgen's typical timing, 4 MHz: 50 ohm, 1 ns edges; phc rises 1 ns after ph1 starts to
* fall, so the bottom plates are still on the ramp at the strobe
vph1 ph1_s 0 pulse(0 {vdd} 16n 1n 1n 120.5n 250n)
rph1 ph1_s ph1 50
vph1b ph1b_s 0 pulse({vdd} 0 16n 1n 1n 120.5n 250n)
rph1b ph1b_s ph1b 50
vph2 ph2_s 0 pulse(0 {vdd} 141.5n 1n 1n 119n 250n)
rph2 ph2_s ph2 50
vph2b ph2b_s 0 pulse({vdd} 0 141.5n 1n 1n 119n 250n)
rph2b ph2b_s ph2b 50
vph2e ph2e_s 0 pulse(0 {vdd} 141.5n 1n 1n 117.5n 250n)
rph2e ph2e_s ph2e 50
vph2eb ph2eb_s 0 pulse({vdd} 0 141.5n 1n 1n 117.5n 250n)
rph2eb ph2eb_s ph2eb 50
vphc phc_s 0 pulse(0 {vdd} 136.5n 1n 1n 7n 250n)
rphc phc_s phc 50

* ramp from -24 to +24 mV differential over 108 strobes (0.44 mV a strobe) and back: 1 kohm and 10 pF
* per side; the way down shows any memory of the last decision as hysteresis
vrp rp_s 0 pwl(0 0.888 27u 0.912 54u 0.888)
rrp rp_s rp 1k
Crp rp 0 10p
vrn rn_s 0 pwl(0 0.912 27u 0.888 54u 0.912)
rrn rn_s rn 1k
Crn rn 0 10p

* the summer as the comparator sees it: 1.26 pF per side (21 units), bottom plate on the ramp in
* phase 1 and on vcm in phase 2, top plate on vcm through ph2e
xsp1 rp bp ph1 ph1b vdd 0 sw_tg_lvt
xsp2 vcm bp ph2 ph2b vdd 0 sw_tg_lvt
xcp inp bp sky130_fd_pr__cap_mim_m3_1 W=24.95 L=24.95
xrp vcm inp ph2e ph2eb vdd 0 sw_tg_lvt
xsn1 rn bn ph1 ph1b vdd 0 sw_tg_lvt
xsn2 vcm bn ph2 ph2b vdd 0 sw_tg_lvt
xcn inn bn sky130_fd_pr__cap_mim_m3_1 W=24.95 L=24.95
xrn vcm inn ph2e ph2eb vdd 0 sw_tg_lvt

xcmp inp inn phc q qb vdd 0 cmp
* dacsel's inputs and the top's dout wire load q and qb
Cw_q q 0 15f
Cw_qb qb 0 15f

* the SR latch starts with q low, as the ramp starts below any offset
.ic v(q)=0

* 1e-5: the default reltol resolves only about 1 mV at 0.9 V
.options reltol=1e-5
.tran 0.5n 54.1u
.control
set wr_singlescale
set wr_vecnames
run
let vid = v(inp) - v(inn)
wrdata cmp_offset.dat v(phc) v(q) vid
.endc
.end
