ota2_ac: integrator-2 OTA loop gain in the integration and hold phases
* The network is that of spice/int2.spice, rebuilt here because the loop must be broken at the OTA
* inputs, which are inner nets of int2 wired straight to Ci2 and the Cs2 switches: no series source fits
* there without editing int2.spice. Keep the two alike, element for element.
* Phase 2 (integration, the row): Cs2 joins the summing node and x2 sees only the off switches of the
* summer and of int1's Cg, about 0.5 pF in all with Ci2. Phase 1 (hold): Ci2 alone feeds back, and x2
* drives the summer's Cx2 and Cg through their closed switches.
* Break: a source in series between each summing node (fbp, fbn) and the OTA input, driven first as a
* voltage and then, shorted, with a current into the OTA input; loop_margin.py combines the two ratios
* (Middlebrook's double injection), which holds whatever the impedances on either side.
* DC: the summing nodes are tied to vcmi through 1 GH, and a servo outside the IP holds the CMFB node at
* vbn2 + (output mean - vcm) through 1 GH, the level the switched CMFB rests at since its sampling
* capacitors carry vcm - vbn2. The inductors are open at every analysed frequency.
* Transient: the same network clocked for 16 cycles, starting in phase 2 with the CMFB node at vbn2 and
* x1 at vcm, so no charge moves and the CMFB settles alone. loop_margin.py compares its settled CMFB and
* output levels with the AC operating points.

* Gear integration: trapezoidal integration stops at a phase edge with 'timestep too small'
.option method=gear

.param period = {1u - 750n * rate}
.param gap = 4n
.param early = 1.5n
.param t0 = 20n
.csparam tran_stop = {16 * period}
.csparam tran_step = {period / 200}

* supply and references through their pin impedances
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Cdec vdd 0 1n
Vvcm vcm_s 0 0.9
Rvcm vcm_s vcm 20
Cvcm vcm 0 200p
Vvcmi vcmi_s 0 0.6
Rvcmi vcmi_s vcmi 20
Cvcmi vcmi 0 200p
Iref vsup iref 5u
Cref iref 0 1p
Vrate rate_s 0 {rate * vdd}
Rrate rate_s rate 1k

* x1 and the input at vcm through their pin impedances
Vx1p x1p_s 0 0.9
Rx1p x1p_s x1p 1k
Cx1p x1p 0 10p
Vx1n x1n_s 0 0.9
Rx1n x1n_s x1n 1k
Cx1n x1n 0 10p
Vinp vinp_s 0 0.9
Rinp vinp_s vinp 1k
Cinp vinp 0 10p
Vinn vinn_s 0 0.9
Rinn vinn_s vinn 1k
Cinn vinn 0 10p

* phases: dc levels hold phase 2 for the AC runs; the pulses clock the transient, phase 2 first
Vph1 ph1_s 0 dc 0 pulse(0 {vdd} {t0 + gap} 1n 1n {period / 2 - gap - 1n} {period})
Rph1 ph1_s ph1 50
Vph1b ph1b_s 0 dc {vdd} pulse({vdd} 0 {t0 + gap} 1n 1n {period / 2 - gap - 1n} {period})
Rph1b ph1b_s ph1b 50
Vph1e ph1e_s 0 dc 0 pulse(0 {vdd} {t0 + gap} 1n 1n {period / 2 - gap - 1n - early} {period})
Rph1e ph1e_s ph1e 50
Vph1eb ph1eb_s 0 dc {vdd} pulse({vdd} 0 {t0 + gap} 1n 1n {period / 2 - gap - 1n - early} {period})
Rph1eb ph1eb_s ph1eb 50
Vph2 ph2_s 0 dc {vdd} pulse({vdd} 0 {t0} 1n 1n {period / 2 + gap - 1n} {period})
Rph2 ph2_s ph2 50
Vph2b ph2b_s 0 dc 0 pulse(0 {vdd} {t0} 1n 1n {period / 2 + gap - 1n} {period})
Rph2b ph2b_s ph2b 50
Vph2e ph2e_s 0 dc {vdd} pulse({vdd} 0 {t0 - early} 1n 1n {period / 2 + gap - 1n + early} {period})
Rph2e ph2e_s ph2e 50
Vph2eb ph2eb_s 0 dc 0 pulse(0 {vdd} {t0 - early} 1n 1n {period / 2 + gap - 1n + early} {period})
Rph2eb ph2eb_s ph2eb 50

xbias iref rate vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vdd 0 bias
xota inp inn outp outn vcm ph1 ph1b ph2 ph2b vbp2 vbpc2 vbnc2 vbn2 vdd 0 ota2
Ccw_vbp1 vbp1 0 10f
Ccw_vbpc1 vbpc1 0 10f
Ccw_vbnc1 vbnc1 0 10f
Ccw_vbn1 vbn1 0 10f

* int2 network: outp returns to fbn, outn to fbp
XCi2p fbn outp sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
XCi2n fbp outn sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
XCs2p topp botp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCs2n topn botn sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
xs1bp x1p botp ph1 ph1b vdd 0 sw_tg_lvt
xs1bn x1n botn ph1 ph1b vdd 0 sw_tg_lvt
xs1tp vcmi topp ph1e ph1eb vdd 0 sw_tg_lvt
xs1tn vcmi topn ph1e ph1eb vdd 0 sw_tg_lvt
xs2bp vcm botp ph2 ph2b vdd 0 sw_tg_lvt
xs2bn vcm botn ph2 ph2b vdd 0 sw_tg_lvt
xs2tp fbn topp ph2 ph2b vdd 0 sw_tg_lvt
xs2tn fbp topn ph2 ph2b vdd 0 sw_tg_lvt
Ccw_botp botp 0 5f
Ccw_botn botn 0 5f
Ccw_topp topp 0 5f
Ccw_topn topn 0 5f
Ccw_fbp fbp 0 5f
Ccw_fbn fbn 0 5f

* next stages on x2: the summer, with the comparator input on its top plates
xsum vinp vinn x1p x1n outp outn ph1 ph1b ph2 ph2b ph2e ph2eb vcm sump sumn vdd 0 summer
Csum_p sump 0 10f
Csum_n sumn 0 10f
Ccw_x2p outp 0 20f
Ccw_x2n outn 0 20f

* next stages on x2: int1's Cg branch as in spice/int1.spice, int1's summing node a virtual ground
XCgp gtopp gbotp sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4
XCgn gtopn gbotn sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4
xsgbp outp gbotp ph1 ph1b vdd 0 sw_tg_lvt
xsgbn outn gbotn ph1 ph1b vdd 0 sw_tg_lvt
xsgtp vcmi gtopp ph1e ph1eb vdd 0 sw_tg_lvt
xsgtn vcmi gtopn ph1e ph1eb vdd 0 sw_tg_lvt
xsgvp vcm gbotp ph2 ph2b vdd 0 sw_tg_lvt
xsgvn vcm gbotn ph2 ph2b vdd 0 sw_tg_lvt
xsgsp gtopp vcmi ph2e ph2eb vdd 0 sw_tg_lvt
xsgsn gtopn vcmi ph2e ph2eb vdd 0 sw_tg_lvt
Ccw_gbotp gbotp 0 5f
Ccw_gbotn gbotn 0 5f
Ccw_gtopp gtopp 0 5f
Ccw_gtopn gtopn 0 5f

* loop break: voltage injection in series with each OTA input, current injection into it
Vinj_p inp fbp dc 0 ac 0.5
Vinj_n inn fbn dc 0 ac 0.5 180
Iinj_p 0 inp dc 0 ac 0
Iinj_n inn 0 dc 0 ac 0

* summing-node DC level, open in AC
Ldc_p fbp vcmi 1G
Ldc_n fbn vcmi 1G

* common-mode servo for the operating point only: cmfb = vbn2 + (output mean - vcm)
Esense_p servo_mid vbn2 outp vcm 0.5
Esense_n servo servo_mid outn vcm 0.5
Lservo servo xota.cmfb 1G

.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.6 v(inn)=0.6 v(fbn)=0.6 v(fbp)=0.6 v(xota.cmfb)=0.69

.include ../spice/summer.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* integration phase: levels, then voltage and current injection
op
let supply_v = v(vsup)
set vdd_value = "$&supply_v"
let cmfb_level = v(xota.cmfb)
let vocm_level = (v(outp) + v(outn)) / 2
echo "cmfb = $&cmfb_level" > levels.txt
echo "vocm = $&vocm_level" >> levels.txt
let supply = -1e6 * i(vsup)
echo "i_supply_ua = $&supply"
ac dec 40 100 3e9
let tv = -(v(fbp) - v(fbn)) / (v(inp) - v(inn))
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
set voltage_run = $curplot
alter vinj_p ac = 0
alter vinj_n ac = 0
alter iinj_p ac = 0.5
alter iinj_n ac = 0.5
ac dec 40 100 3e9
let return_current = i(vinj_p) - i(vinj_n)
let ti = return_current / (1 - return_current)
let tv = {$voltage_run}.tv
let gain = {$voltage_run}.gain
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
let a_re = real(gain)
let a_im = imag(gain)
wrdata loop.dat tv_re tv_im ti_re ti_im a_re a_im

* hold phase: ph1 and ph1e closed, ph2 and the references open
alter vph1 dc = $vdd_value
alter vph1b dc = 0
alter vph1e dc = $vdd_value
alter vph1eb dc = 0
alter vph2 dc = 0
alter vph2b dc = $vdd_value
alter vph2e dc = 0
alter vph2eb dc = $vdd_value
alter vinj_p ac = 0.5
alter vinj_n ac = 0.5
alter iinj_p ac = 0
alter iinj_n ac = 0
op
let hold_cmfb_level = v(xota.cmfb)
let hold_vocm_level = (v(outp) + v(outn)) / 2
echo "hold_cmfb = $&hold_cmfb_level" >> levels.txt
echo "hold_vocm = $&hold_vocm_level" >> levels.txt
ac dec 40 100 3e9
let tv = -(v(fbp) - v(fbn)) / (v(inp) - v(inn))
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
set voltage_run = $curplot
alter vinj_p ac = 0
alter vinj_n ac = 0
alter iinj_p ac = 0.5
alter iinj_n ac = 0.5
ac dec 40 100 3e9
let return_current = i(vinj_p) - i(vinj_n)
let ti = return_current / (1 - return_current)
let tv = {$voltage_run}.tv
let gain = {$voltage_run}.gain
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
let a_re = real(gain)
let a_im = imag(gain)
wrdata loop_hold.dat tv_re tv_im ti_re ti_im a_re a_im

* clocked transient of the same network: servo at zero gain so that the CMFB runs free, and the ties
* at 1 kH, which move a summing node by about 1 mV in 16 cycles; at 1 GH with the servo on, the
* transient stops at phase edges with 'timestep too small' at some corners
alter iinj_p ac = 0
alter iinj_n ac = 0
alter esense_p gain = 0
alter esense_n gain = 0
alter ldc_p = 1k
alter ldc_n = 1k
alter lservo = 1k
save v(ph1e) v(ph2e) v(outp) v(outn) v(xota.cmfb)
tran $&tran_step $&tran_stop
let cmfb = v(xota.cmfb)
wrdata tran.dat v(ph1e) v(ph2e) cmfb v(outp) v(outn)
.endc
.end
