ota1_noise: integrator-1 OTA input-referred noise in the integration phase, each device's share

* set the signal band by rate: fs / 256 (OSR 128), from the first bin of the model's 2^18-point
* spectrum that its measurement counts (bins 0 to 3 hold DC)
.param fs = {1e6 + 3e6 * rate}
.csparam fs_hz = {fs}
.csparam band_low = {4 * fs / 262144}
.csparam band_high = {fs / 256}

* drive the supply and common modes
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

* hold the phases at the integration phase (phase 2), as ota1_ac's AC runs do
Vph1 ph1 0 0
Vph1b ph1b 0 {vdd}
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0

* hold the chopper in one state: .noise is a small-signal analysis and cannot swap it
Vchop chop_s 0 {vdd}
Rchop chop_s chop 1k
Vchopb chopb_s 0 0
Rchopb chopb_s chopb 1k

* bias ota1 and load the idle ota2 lines
xbias iref rate vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vdd 0 bias
xota inp inn outp outn vcm ph1 ph1b ph2 ph2b chop chopb vbp1 vbpc1 vbnc1 vbn1 vdd 0 ota1
Ccw_vbp2 vbp2 0 10f
Ccw_vbpc2 vbpc2 0 10f
Ccw_vbnc2 vbnc2 0 10f
Ccw_vbn2 vbn2 0 10f

* close int1's integration-phase network with its own capacitors, outp back to fbn and outn to fbp
* The kit's capacitors make no noise, so the figure is the OTA's and its bias cell's; the switches'
* noise is the model's kT/C term.
xcip fbn outp sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
xcin fbp outn sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
* Cs1 on each summing node, its bottom plate on a reference through the closed switches
xcsp fbp vcmi sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
xcsn fbn vcmi sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
* Cg of the opposite side, dumping into each summing node
xcgp fbp vcm sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4
xcgn fbn vcm sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4
* load x1 as phase 2 does: int2's Cs2 and the summer's Cx1 reach it only in phase 1, so the outputs
* carry int1's own wire loads alone
Ccw_outp outp 0 50f
Ccw_outn outn 0 50f
Ccw_sump fbp 0 20f
Ccw_sumn fbn 0 20f

* refer the noise to the OTA input through a source in series with inp
Vnoise inp fbp dc 0 ac 1
Vtie inn fbn 0

* tie the summing nodes to vcmi, open at every analysed frequency
Ldc_p fbp vcmi 1G
Ldc_n fbn vcmi 1G

* servo the CMFB node for the operating point only, as ota1_ac does
Esense_p servo_mid vbp1 outp vcm 0.5
Esense_n servo servo_mid outn vcm 0.5
Lservo servo xota.cmfb 1G

* start near the design levels
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.6 v(inn)=0.6 v(fbn)=0.6 v(fbp)=0.6 v(xota.cmfb)=0.6

* include the leaves a drawn-block configuration omits
.include ../build/xschem/bias.spice

.control
* use one thread and named columns
* keep the default solver: KLU breaks .noise
set num_threads=1
set wr_singlescale
set wr_vecnames

* record the operating point and the band
op
let vocm_level = (v(outp) + v(outn)) / 2
echo "vocm_v = $&vocm_level"
echo "fs_hz = $&fs_hz"
echo "band_low_hz = $&band_low"
echo "band_high_hz = $&band_high"

* write the input-referred spectrum and every device's output spectrum, 1 Hz to 1 GHz
noise v(outp, outn) vnoise dec 10 1 1e9 1
setplot noise1
let density = inoise_spectrum
let gain = onoise_spectrum / inoise_spectrum
wrdata ota1_noise.dat density gain
set filetype=ascii
write ota1_noise_devices.raw
.endc
.end
