ota1_noise: integrator-1 OTA input-referred noise in the integration phase, each device's share

* set the signal band by rate: fs / 256 (OSR 128), from the first bin of the model's 2^18-point
* spectrum that its measurement counts (bins 0 to 3 hold DC)
.param fs = {1e6 + 3e6 * rate}
.csparam fs_hz = {fs}
.csparam band_low = {4 * fs / 262144}
.csparam band_high = {fs / 256}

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

* hold the input at full scale and tie x2 to vcm through 1 kohm, as ota1_ac does
Vinp vinp_s 0 1.4
Rinp vinp_s vinp 1k
Cinp vinp 0 10p
Vinn vinn_s 0 0.4
Rinn vinn_s vinn 1k
Cinn vinn 0 10p
Rx2p vcm x2p 1k
Rx2n vcm x2n 1k

* hold the phases at the integration phase (phase 2), as ota1_ac's AC runs do, each through 50 ohm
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

* hold the decision at v = +1
Vdp dp_s 0 {vdd}
Rdp dp_s dp 50
Vdpb dpb_s 0 0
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

* close int1's own network around the OTA, its summing nodes on fbp and fbn
* The kit's capacitors make no noise, and the network's switches' noise is the model's kT/C term:
* benches/post/ota1_noise.py leaves the network's devices out of the OTA's figures.
xnet vinp vinn refp refn x2p x2n vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb dp dpb dn dnb pv pvb fbp fbn outp outn
+ vdd 0 int1_net

* load x1 with the summer and comparator and with int2's own network, as ota1_ac does; in phase 2
* both reach x1 only through their open switches
xsum vinp vinn outp outn x2p x2n ph1 ph1b ph2 ph2b ph2e ph2eb vcm sump sumn vdd 0 summer
Csum_p sump 0 10f
Csum_n sumn 0 10f
Ccw_x1p outp 0 20f
Ccw_x1n outn 0 20f
xload outp outn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b vcmi vcmi vcm vcm vdd 0 int2_net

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

* include the integrators' networks and the summer
.include ../spice/int1_net.spice
.include ../spice/int2_net.spice
.include ../spice/summer.spice

* include the leaves a drawn-block configuration omits
.include ../build/xschem/bias.spice
.include ../build/xschem/sw_boot.spice
.include ../build/xschem/sw_tg_lvt.spice
.include ../build/xschem/sw_ref.spice
.include ../build/xschem/sw_sum.spice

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
