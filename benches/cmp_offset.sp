cmp offset: offset and hysteresis from a two-way ramp

* drive the supply
vsup vdd 0 {vdd}

* drive vcm through its pin impedance
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 20
Cvcm vcm 0 200p

* clock the phases at clkgen's typical timing, 4 MHz
* raise phc 1 ns after ph1 starts to fall, so that the bottom plates are still on the ramp at the strobe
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

* ramp the input from -24 to +24 mV and back, 0.44 mV a strobe
* ramp down as well: the way down shows any memory of the last decision as hysteresis
vrp rp_s 0 pwl(0 0.888 27u 0.912 54u 0.888)
rrp rp_s rp 1k
Crp rp 0 10p
vrn rn_s 0 pwl(0 0.912 27u 0.888 54u 0.912)
rrn rn_s rn 1k
Crn rn 0 10p

* model the summer as the comparator sees it, 1.26 pF (21 units) per side
xsp1 rp bp ph1 ph1b vdd 0 sw_tg_lvt
xsp2 vcm bp ph2 ph2b vdd 0 sw_tg_lvt
xcp inp bp sky130_fd_pr__cap_mim_m3_1 W=24.95 L=24.95
xrp vcm inp ph2e ph2eb vdd 0 sw_tg_lvt
xsn1 rn bn ph1 ph1b vdd 0 sw_tg_lvt
xsn2 vcm bn ph2 ph2b vdd 0 sw_tg_lvt
xcn inn bn sky130_fd_pr__cap_mim_m3_1 W=24.95 L=24.95
xrn vcm inn ph2e ph2eb vdd 0 sw_tg_lvt

* strobe the comparator
xcmp inp inn phc q qb vdd 0 cmp
* load q and qb like dacsel and the dout wire
Cw_q q 0 15f
Cw_qb qb 0 15f

* start the SR latch with q low, as the ramp starts below any offset
.ic v(q)=0

* tighten reltol to 1e-5: the default resolves only about 1 mV at 0.9 V
.options reltol=1e-5
* run the ramp up and down
* cap steps at 5 ns: the solver refines each strobe itself, and against 0.5 ns the offset moves by 0.05 uV
.tran 5n 54.1u
.control
* write the strobe, q and the input
set wr_singlescale
set wr_vecnames
run
let vid = v(inp) - v(inn)
wrdata cmp_offset.dat v(phc) v(q) vid
.endc
.end
