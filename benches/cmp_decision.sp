cmp decision: 1 mV decision time and dacsel break before make

* drive the supply
vsup vdd 0 {vdd}
* feed the comparator alone, to read its current
vcmp vddc 0 {vdd}

* clock the clock generator at 4 MHz
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
rclk clk_s clk 50
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc chop chopb vdd 0 clkgen
* load the chopper clocks with ota1's switch gates, 0.45 pF each
xlchop chop 0 sky130_fd_pr__cap_mim_m3_1 W=14.6 L=14.6
xlchopb chopb 0 sky130_fd_pr__cap_mim_m3_1 W=14.6 L=14.6

* load the phases as in the modulator: 0.5 pF main, 0.3 pF early phases and strobe
xl1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl2 ph1b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl3 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl4 ph2b 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl5 ph1e 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl6 ph1eb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl7 ph2e 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl8 ph2eb 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
xl9 phc 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1

* alternate the input between +1 and -1 mV
* change its sign at the start of phase 1, from the summer's impedance: 1 kohm and 1.26 pF per side
vinp inp_s 0 pulse(0.8995 0.9005 10n 1n 1n 249n 500n)
rinp inp_s inp 1k
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=24.95 L=24.95
vinn inn_s 0 pulse(0.9005 0.8995 10n 1n 1n 249n 500n)
rinn inn_s inn 1k
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 W=24.95 L=24.95

* strobe the comparator into dacsel
xcmp inp inn phc q qb vddc 0 cmp
Cw_q q 0 10f
Cw_qb qb 0 10f
xdac q qb ph2 dp dpb dn dnb pv pvb vdd 0 dacsel

* flip q inside phase 2 on a second dacsel, both ways
vqt qt_s 0 pulse(0 {vdd} 200n 1n 1n 249n 500n)
rqt qt_s qt 50
vqtb qtb_s 0 pulse({vdd} 0 200n 1n 1n 249n 500n)
rqtb qtb_s qtb 50
xdact qt qtb ph2 tdp tdpb tdn tdnb tpv tpvb vdd 0 dacsel

* load each select like int1's reference switches, 0.2 pF
xd1 dp 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xd2 dpb 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xd3 dn 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xd4 dnb 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xt1 tdp 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xt2 tdpb 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xt3 tdn 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xt4 tdnb 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
* load the vcm window like int1's two vcm switches, 0.1 pF
xd5 pv 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
xd6 pvb 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
xt5 tpv 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
xt6 tpvb 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9

* start the SR latch with q low; the first strobe decides +1 mV
.ic v(q)=0

* tighten reltol to 1e-5: the default resolves only about 1 mV at 0.9 V
.options reltol=1e-5
* run five cycles
.tran 0.05n 1.26u
.control
* write the decisions, selects, vcm window and comparator current
set wr_singlescale
set wr_vecnames
run
let vid = v(inp) - v(inn)
let icmp = -i(vcmp)
wrdata cmp_decision.dat v(phc) v(ph2) v(q) v(qb) vid v(dp) v(dpb) v(dn) v(dnb) v(qt) v(tdp) v(tdpb) v(tdn) v(tdnb) icmp v(pv) v(pvb)
.endc
.end
