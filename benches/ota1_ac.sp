ota1_ac: integrator-1 OTA loop gain in the integration and hold phases
* The OTA sits in the int1 network built from the same switches and capacitors as spice/int1.spice, with
* the next stages (int2 Cs2, summer Cx1) and their switches on the outputs. Phase levels are static, first
* in phase 2 (integration, beta about 0.77, dp closed for v = +1), then in phase 1 (hold, beta about
* 0.98, the next stages sampling x1).
* The loop is broken by Middlebrook voltage injection: a source in series between each network summing
* node (fbn, fbp) and the OTA input. The OTA input is a gate of about 0.2 pF against about 10 pF on the
* network side, so the injected loop gain differs from the true one by under 2 %.
* DC: each summing node is tied to vcmi through 1 GH. The differential output then rests at zero by
* symmetry (the rows run without mismatch) and the inputs at vcmi. A level-shifted DC feedback from the
* outputs was tried first and locks at ss_cold into a false state with both outputs at vdd and the input
* pair off, so it is not used. The CMFB node has no DC path, so
* a servo outside the IP holds it at vbp1 + (output mean - vcm) through 1 GH: that is the level at which
* the switched CMFB comes to rest, since its refresh capacitors carry vcm - vbp1. All three inductors are
* open at every analysed frequency.

* supply and references through their pin impedances
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Cdec vdd 0 1n
Vrefp refp_s 0 1.4
Rrefp refp_s refp 20
Crefp refp 0 200p
Vrefn refn_s 0 0.4
Rrefn refn_s refn 20
Crefn refn 0 200p
Vvcm vcm_s 0 0.9
Rvcm vcm_s vcm 20
Cvcm vcm 0 200p
Vvcmi vcmi_s 0 0.6
Rvcmi vcmi_s vcmi 20
Cvcmi vcmi 0 200p
Iref vsup iref 5u
Cref iref 0 1p
Vrate rate_s 0 {rate*vdd}
Rrate rate_s rate 1k

* input at zero and x2 at vcm, through their pin impedances
Vinp vinp_s 0 0.9
Rinp vinp_s vinp 1k
Cinp vinp 0 10p
Vinn vinn_s 0 0.9
Rinn vinn_s vinn 1k
Cinn vinn 0 10p
Rx2p vcm x2p 1k
Rx2n vcm x2n 1k

* phases held in phase 2, v = +1
Vph1 ph1_s 0 0
Rph1 ph1_s ph1 50
Vph1b ph1b_s 0 {vdd}
Rph1b ph1b_s ph1b 50
Vph1e ph1e_s 0 0
Rph1e ph1e_s ph1e 50
Vph1eb ph1eb_s 0 {vdd}
Rph1eb ph1eb_s ph1eb 50
Vph2 ph2_s 0 {vdd}
Rph2 ph2_s ph2 50
Vph2b ph2b_s 0 0
Rph2b ph2b_s ph2b 50
Vph2e ph2e_s 0 {vdd}
Rph2e ph2e_s ph2e 50
Vph2eb ph2eb_s 0 0
Rph2eb ph2eb_s ph2eb 50
Vdp dp_s 0 {vdd}
Rdp dp_s dp 50
Vdpb dpb_s 0 0
Rdpb dpb_s dpb 50
Vdn dn_s 0 0
Rdn dn_s dn 50
Vdnb dnb_s 0 {vdd}
Rdnb dnb_s dnb 50

xbias iref rate vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vdd 0 bias
xota inp inn outp outn vcm ph1 ph1b ph2 ph2b vbp1 vbpc1 vbnc1 vbn1 vdd 0 ota1
Ccw_vbp2 vbp2 0 10f
Ccw_vbn2 vbn2 0 10f

* outp returns to fbn: Ci1, the Cs1 of the same side and the Cg of the other side
XCip fbn outp sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
XCsp topp botp sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
xsbp vinp botp ph1 ph1b vdd 0 sw_boot
xstp vcmi topp ph1e ph1eb vdd 0 sw_tg_lvt
xsrpp refp botp dp dpb vdd 0 sw_ref
xsrnp refn botp dn dnb vdd 0 sw_ref
xssp topp fbn ph2e ph2eb vdd 0 sw_sum
XCgn gtopn gbotn sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4
xgbn x2n gbotn ph1 ph1b vdd 0 sw_tg_lvt
xgtn vcmi gtopn ph1e ph1eb vdd 0 sw_tg_lvt
xgvn vcm gbotn ph2 ph2b vdd 0 sw_tg_lvt
xgsn gtopn fbn ph2e ph2eb vdd 0 sw_tg_lvt
Ccw_botp botp 0 20f
Ccw_topp topp 0 10f
Ccw_fbn fbn 0 10f
Ccw_gbotn gbotn 0 5f
Ccw_gtopn gtopn 0 5f

* next stages on outp: int2 Cs2 and summer Cx1 with their switches
XCs2p cs2p vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl1p outp cs2p ph1 ph1b vdd 0 sw_tg_lvt
xl2p vcm cs2p ph2 ph2b vdd 0 sw_tg_lvt
XCx1p cx1p sumtp sky130_fd_pr__cap_mim_m3_1 W=15.34 L=15.34
XCstp sumtp 0 sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85
xl3p outp cx1p ph1 ph1b vdd 0 sw_tg_lvt
xl4p vcm cx1p ph2 ph2b vdd 0 sw_tg_lvt
xl5p vcm sumtp ph2e ph2eb vdd 0 sw_tg_lvt
Ccw_x1p outp 0 20f

* outn returns to fbp: Ci1, the Cs1 of the same side and the Cg of the other side
XCin fbp outn sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
XCsn topn botn sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
xsbn vinn botn ph1 ph1b vdd 0 sw_boot
xstn vcmi topn ph1e ph1eb vdd 0 sw_tg_lvt
xsrpn refn botn dp dpb vdd 0 sw_ref
xsrnn refp botn dn dnb vdd 0 sw_ref
xssn topn fbp ph2e ph2eb vdd 0 sw_sum
XCgp gtopp gbotp sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4
xgbp x2p gbotp ph1 ph1b vdd 0 sw_tg_lvt
xgtp vcmi gtopp ph1e ph1eb vdd 0 sw_tg_lvt
xgvp vcm gbotp ph2 ph2b vdd 0 sw_tg_lvt
xgsp gtopp fbp ph2e ph2eb vdd 0 sw_tg_lvt
Ccw_botn botn 0 20f
Ccw_topn topn 0 10f
Ccw_fbp fbp 0 10f
Ccw_gbotp gbotp 0 5f
Ccw_gtopp gtopp 0 5f

* next stages on outn: int2 Cs2 and summer Cx1 with their switches
XCs2n cs2n vcmi sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xl1n outn cs2n ph1 ph1b vdd 0 sw_tg_lvt
xl2n vcm cs2n ph2 ph2b vdd 0 sw_tg_lvt
XCx1n cx1n sumtn sky130_fd_pr__cap_mim_m3_1 W=15.34 L=15.34
XCstn sumtn 0 sky130_fd_pr__cap_mim_m3_1 W=19.85 L=19.85
xl3n outn cx1n ph1 ph1b vdd 0 sw_tg_lvt
xl4n vcm cx1n ph2 ph2b vdd 0 sw_tg_lvt
xl5n vcm sumtn ph2e ph2eb vdd 0 sw_tg_lvt
Ccw_x1n outn 0 20f

* loop break: injection in series with each OTA input
Vinj_p inp fbp dc 0 ac 0.5
Vinj_n inn fbn dc 0 ac 0.5 180

* summing-node DC level, open in AC
Ldc_p fbp vcmi 1G
Ldc_n fbn vcmi 1G

* common-mode servo for the operating point only
Esense_p servo_mid vbp1 outp vcm 0.5
Esense_n servo servo_mid outn vcm 0.5
Lservo servo xota.cmfb 1G

.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.6 v(inn)=0.6 v(fbn)=0.6 v(fbp)=0.6 v(xota.cmfb)=0.6

.control
set num_threads=1

* integration phase
op
let supply_v = v(vsup)
set vdd_value = "$&supply_v"
let vocm = (v(outp) + v(outn)) / 2
echo "vocm_v = $&vocm"
set vocm_op = "$&vocm"
let supply = -1e6 * i(vsup)
echo "i_supply_ua = $&supply"
ac dec 40 1 3e9
let loop = -(v(fbp) - v(fbn)) / (v(inp) - v(inn))
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let gain_vec = db(gain)
meas ac gain_db find gain_vec at=10
meas ac ugf_hz when loop_db=0
meas ac phase_ugf find loop_deg at=ugf_hz
meas ac phase_dc find loop_deg at=10
let pm = 180 - (phase_dc - phase_ugf)
let ocm = $vocm_op
let sound = abs(ocm - 0.9) lt 0.1 and gain_db gt 20
if sound
  echo "pm_deg = $&pm"
else
  echo "ota1_ac: operating point out of range in phase 2, no margin printed"
end

* hold phase: ph1 and ph1e closed, ph2 and the references open
alter vph1 dc = $vdd_value
alter vph1b dc = 0
alter vph1e dc = $vdd_value
alter vph1eb dc = 0
alter vph2 dc = 0
alter vph2b dc = $vdd_value
alter vph2e dc = 0
alter vph2eb dc = $vdd_value
alter vdp dc = 0
alter vdpb dc = $vdd_value
op
let hold_vocm = (v(outp) + v(outn)) / 2
set hold_op = "$&hold_vocm"
ac dec 40 1 3e9
let hold_loop = -(v(fbp) - v(fbn)) / (v(inp) - v(inn))
let hold_db = db(hold_loop)
let hold_deg = 180 / pi * cph(hold_loop)
meas ac hold_ugf_hz when hold_db=0
meas ac hold_phase_ugf find hold_deg at=hold_ugf_hz
meas ac hold_phase_dc find hold_deg at=10
let pm_hold = 180 - (hold_phase_dc - hold_phase_ugf)
let hold_ocm = $hold_op
if abs(hold_ocm - 0.9) lt 0.1
  echo "pm_hold_deg = $&pm_hold"
else
  echo "ota1_ac: operating point out of range in phase 1, no margin printed"
end
.endc
.end
