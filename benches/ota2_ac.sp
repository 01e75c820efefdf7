ota2_ac: integrator-2 OTA loop gain in the integration phase
* The phases are held in phase 2: ph2 high, so the CMFB sampling capacitors sit on vcm and vbn and only
* Cc loads the outputs. Each summing node (fbn, fbp) carries the integration-phase network of int2:
* Ci2 1.5 pF from the output, Cs2 0.5 pF to vcm, a replica of the OTA input and switch capacitance and a
* wire load. The loop is broken at the OTA inputs: a 1 GH inductor from each output, through a 0.3 V
* level shift, closes the loop at DC only (the input common mode then sits at vcm - 0.3 V = vcmi), and
* a 1 F capacitor injects the AC drive. Loop gain T = (v(fbn) - v(fbp)) / (v(inp) - v(inn)).
* The SC CMFB has no DC path, so its control node is held at DC by a servo that stands outside the IP:
* a gain-of-100 sense of the output common mode against vcm, added to vbn2 and fed to xota.cmfb through
* a 1 GH inductor. The inductor is open at every analysed frequency, so the AC response is the OTA's own,
* with its common mode set where the switched CMFB settles it.

* supplies and references through their pin impedances
Vdd vdd 0 {vdd}
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 20
Cvcm vcm 0 200p
Vvcmi vcmi_src 0 0.6
Rvcmi vcmi_src vcmi 20
Cvcmi vcmi 0 200p
Iref vdd iref 5u
Cref iref 0 1p
Vrate rate_src 0 {rate*vdd}
Rrate rate_src rate 1k

* phases held in phase 2
Vph1 ph1_src 0 0
Rph1 ph1_src ph1 50
Vph1b ph1b_src 0 {vdd}
Rph1b ph1b_src ph1b 50
Vph2 ph2_src 0 {vdd}
Rph2 ph2_src ph2 50
Vph2b ph2b_src 0 0
Rph2b ph2b_src ph2b 50

xbias iref rate vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vdd 0 bias
xota inp inn outp outn vcm ph1 ph1b ph2 ph2b vbp2 vbpc2 vbnc2 vbn2 vdd 0 ota2

* loads of the other set's lines
Cset1_p vbp1 0 10f
Cset1_n vbn1 0 10f

* integration-phase network, p output into fbn, n output into fbp
XCi2_p fbn outp sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
XCs2_p fbn vcm sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Cpar_p fbn 0 60f
XCi2_n fbp outn sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24
XCs2_n fbp vcm sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Cpar_n fbp 0 60f

* output loads: summer Cx2, int1 Cg and wiring
XCx2_p outp vcm sky130_fd_pr__cap_mim_m3_1 W=18.82 L=18.82
XCg_p outp vcm sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43
Ccw_outp outp 0 15f
XCx2_n outn vcm sky130_fd_pr__cap_mim_m3_1 W=18.82 L=18.82
XCg_n outn vcm sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43
Ccw_outn outn 0 15f

* summing-node DC level, open in AC
Lfb_p fbn vcmi 1G
Lfb_n fbp vcmi 1G

* loop break: DC feedback through level shift and inductor, AC drive through a large capacitor
Vshift_p outp shift_p 0.3
Lbreak_p shift_p inn 1G
Vshift_n outn shift_n 0.3
Lbreak_n shift_n inp 1G
Vac_p drive_p vcmi dc 0 ac 0.5
Cac_p drive_p inp 1
Vac_n drive_n vcmi dc 0 ac 0.5 180
Cac_n drive_n inn 1

* common-mode servo for the DC operating point only
Esense_p servo_mid vbn2 outp vcm 50
Esense_n servo servo_mid outn vcm 50
Lservo servo xota.cmfb 1G

* start the operating point near the design levels; from zero the servo can lock a false solution
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.6 v(inn)=0.6 v(fbn)=0.6 v(fbp)=0.6 v(servo)=0.65 v(xota.cmfb)=0.65

.control
set num_threads=1

* report the operating point
op
let vocm = (v(outp) + v(outn)) / 2
let vicm = (v(inp) + v(inn)) / 2
echo "vocm_v = $&vocm"
set vocm_op = "$&vocm"
echo "vicm_v = $&vicm"
let fold = v(xota.foldp)
echo "vfold_v = $&fold"
let cmfb = v(xota.cmfb)
echo "vcmfb_v = $&cmfb"
let supply = -1e6 * i(vdd)
echo "i_supply_ua = $&supply"

* measure the broken loop
ac dec 40 1 3e9
let loop = (v(fbn) - v(fbp)) / (v(inp) - v(inn))
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let gain_db_vec = db(gain)
meas ac gain_db find gain_db_vec at=10
meas ac ugf_hz when loop_db=0
meas ac phase_ugf find loop_deg at=ugf_hz
meas ac phase_dc find loop_deg at=10

* phase margin from the phase lag accumulated since 10 Hz, where T is real and positive
let lag = phase_dc - phase_ugf
let pm = 180 - lag
echo "phase_lag_deg = $&lag"

* print the margin only from a sound operating point, so that a false one leaves the row without a figure
let ocm = $vocm_op
let sound = abs(ocm - 0.9) lt 0.05 and gain_db gt 20 and lag gt 0 and lag lt 180
if sound
  echo "pm_deg = $&pm"
else
  echo "ota2_ac: operating point or loop response out of range, no phase margin printed"
end
.endc
.end
