ota2_ac: integrator-2 OTA loop gain in the integration and hold phases

* use Gear integration: the trapezoidal rule stops at a phase edge with 'timestep too small'
.option method=gear

* time the phases, period by rate
.param period = {1u - 750n * rate}
.param gap = 4n
.param early = 1.5n
.param t0 = 20n
.csparam tran_stop = {16 * period}
.csparam tran_step = {period / 200}

* drive the supply, references and common modes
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
Vrate rate_s 0 {rate * vdd}
Rrate rate_s rate 1k

* hold x1 and the input at vcm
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

* clock the phases, phase 2 first
* give each source the phase-2 level as its dc value: the AC runs use the dc values, the transient
* the pulses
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

* hold int1's decision at v = +1
Vdp dp_s 0 dc {vdd} pulse({vdd} 0 {t0} 1n 1n {period / 2 + gap - 1n} {period})
Rdp dp_s dp 50
Vdpb dpb_s 0 dc 0 pulse(0 {vdd} {t0} 1n 1n {period / 2 + gap - 1n} {period})
Rdpb dpb_s dpb 50
* hold the vcm window shut: it closes 5.5 to 16.2 ns into phase 2, long before the loop settles
Vpv pv_s 0 0
Rpv pv_s pv 50
Vpvb pvb_s 0 {vdd}
Rpvb pvb_s pvb 50
Vdn dn_s 0 0
Rdn dn_s dn 50
Vdnb dnb_s 0 {vdd}
Rdnb dnb_s dnb 50

* bias ota2 and load the idle ota1 lines
xbias iref rate vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vdd 0 bias
xota inp inn outp outn vcm ph1 ph1b ph2 ph2b vbp2 vbpc2 vbnc2 vbn2 vdd 0 ota2
Ccw_vbp1 vbp1 0 10f
Ccw_vbpc1 vbpc1 0 10f
Ccw_vbnc1 vbnc1 0 10f
Ccw_vbn1 vbn1 0 10f

* close int2's own network around the OTA, its summing nodes on fbp and fbn
xnet x1p x1n vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b fbp fbn outp outn vdd 0 int2_net

* load x2 with the summer and comparator
xsum vinp vinn x1p x1n outp outn ph1 ph1b ph2 ph2b ph2e ph2eb vcm sump sumn vdd 0 summer
Csum_p sump 0 10f
Csum_n sumn 0 10f
Ccw_x2p outp 0 20f
Ccw_x2n outn 0 20f

* load x2 with int1's own network, whose Cg branch samples x2: its summing nodes on vcmi, where
* int1's OTA holds them in phase 2, its outputs on vcm, its input on the bench's vin, v = +1
xload vinp vinn refp refn outp outn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb dp dpb dn dnb pv pvb vcmi vcmi
+ vcm vcm vdd 0 int1_net

* break the loop at the OTA inputs
Vinj_p inp fbp dc 0 ac 0.5
Vinj_n inn fbn dc 0 ac 0.5 180
* add current injection, off until its run
Iinj_p 0 inp dc 0 ac 0
Iinj_n inn 0 dc 0 ac 0

* tie the summing nodes to vcmi, open in AC
Ldc_p fbp vcmi 1G
Ldc_n fbn vcmi 1G

* servo the CMFB node for the operating point only
* hold cmfb at vbn2 + (output mean - vcm) through 1 GH, the level where the switched CMFB rests
Esense_p servo_mid vbn2 outp vcm 0.5
Esense_n servo servo_mid outn vcm 0.5
Lservo servo xota.cmfb 1G

* start near the design levels: gmin stepping otherwise finds a false solution at ss_hot
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.6 v(inn)=0.6 v(fbn)=0.6 v(fbp)=0.6 v(xota.cmfb)=0.69

* include the integrators' networks and the summer
.include ../spice/int1_net.spice
.include ../spice/int2_net.spice
.include ../spice/summer.spice

.control
* use one thread and named columns
set num_threads=1
set wr_singlescale
set wr_vecnames

* record the integration-phase levels
op
let supply_v = v(vsup)
set vdd_value = "$&supply_v"
let cmfb_level = v(xota.cmfb)
let vocm_level = (v(outp) + v(outn)) / 2
echo "cmfb = $&cmfb_level" > levels.txt
echo "vocm = $&vocm_level" >> levels.txt
* print the supply current
let supply = -1e6 * i(vsup)
echo "i_supply_ua = $&supply"
* sweep with voltage injection
ac dec 40 100 3e9
let tv = -(v(fbp) - v(fbn)) / (v(inp) - v(inn))
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
set voltage_run = $curplot
* sweep with current injection
alter vinj_p ac = 0
alter vinj_n ac = 0
alter iinj_p ac = 0.5
alter iinj_n ac = 0.5
ac dec 40 100 3e9
let return_current = i(vinj_p) - i(vinj_n)
let ti = return_current / (1 - return_current)
* write both ratios and the OTA gain
let tv = {$voltage_run}.tv
let gain = {$voltage_run}.gain
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
let a_re = real(gain)
let a_im = imag(gain)
wrdata loop.dat tv_re tv_im ti_re ti_im a_re a_im

* switch to the hold phase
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
* restore voltage injection
alter vinj_p ac = 0.5
alter vinj_n ac = 0.5
alter iinj_p ac = 0
alter iinj_n ac = 0
* record the hold-phase levels
op
let hold_cmfb_level = v(xota.cmfb)
let hold_vocm_level = (v(outp) + v(outn)) / 2
echo "hold_cmfb = $&hold_cmfb_level" >> levels.txt
echo "hold_vocm = $&hold_vocm_level" >> levels.txt
* sweep with voltage injection
ac dec 40 100 3e9
let tv = -(v(fbp) - v(fbn)) / (v(inp) - v(inn))
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
set voltage_run = $curplot
* sweep with current injection
alter vinj_p ac = 0
alter vinj_n ac = 0
alter iinj_p ac = 0.5
alter iinj_n ac = 0.5
ac dec 40 100 3e9
let return_current = i(vinj_p) - i(vinj_n)
let ti = return_current / (1 - return_current)
* write both ratios and the OTA gain
let tv = {$voltage_run}.tv
let gain = {$voltage_run}.gain
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
let a_re = real(gain)
let a_im = imag(gain)
wrdata loop_hold.dat tv_re tv_im ti_re ti_im a_re a_im

* clock the same network for 16 cycles
* turn the servo off and the ties down to 1 kH: at 1 GH with the servo on, the transient stops at
* phase edges with 'timestep too small' at some corners; 1 kH moves a summing node by only about
* 1 mV in 16 cycles
alter iinj_p ac = 0
alter iinj_n ac = 0
alter esense_p gain = 0
alter esense_n gain = 0
alter ldc_p = 1k
alter ldc_n = 1k
alter lservo = 1k
* save only what the post script reads
save v(ph1e) v(ph2e) v(outp) v(outn) v(xota.cmfb)
tran $&tran_step $&tran_stop
* write the phases, cmfb and outputs
let cmfb = v(xota.cmfb)
wrdata tran.dat v(ph1e) v(ph2e) cmfb v(outp) v(outn)
.endc
.end
