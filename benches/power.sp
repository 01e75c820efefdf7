gendualmod power: -6 dBFS tone, average over 40 cycles after 20 of start-up
* include the modulator and the bench sources
.include ../spice/gendualmod.spice
.include sources.inc

* set the period by mode, 250 ns fast and 1 us slow, and the tone at clock / 128
.param period = {1u - 0.75u*rate}
.param fin = {1/(128*period)}

* drive a -6 dBFS tone through 1 kohm, 10 pF at the pin
vinp_m vinp_m 0 pwl(0 0 {tramp} 0.9)
vinp_s vinp_s vinp_m sin(0 0.25 {fin} {tramp})
rinp vinp_s vinp 1k
Cinp vinp 0 10p
vinn_m vinn_m 0 pwl(0 0 {tramp} 0.9)
vinn_s vinn_s vinn_m sin(0 -0.25 {fin} {tramp})
rinn vinn_s vinn 1k
Cinn vinn 0 10p

* start the clock after the supply ramp
vclk clk_s 0 pulse(0 {vdd} {tramp} 1n 1n {period/2 - 1n} {period})
rclk clk_s clk 50
vrate rate_s 0 pwl(0 0 {tramp} {rate*vdd})
rrate rate_s rate 1k

* set solver breakpoints across each strobe, from the clock's first falling edge
.param tfall = {tramp + period/2}
.include strobe_breaks.inc

* run the whole modulator
xdut vinp vinn refp refn vcm vcmi clk rate iref dout vdd 0 gendualmod

* start every node at 0 V, as in the startup bench
.tran 5n {tramp + 61*period} uic

* use Gear integration: with trapezoidal steps of up to 5 ns the solver let the latches jump state
* (dout flipped inside phase 1 in up to 40 % of cycles); KLU is about 20 % faster here
* evaluate every device in every iteration: with device bypass the clock generator's strobe latch
* once cleared itself 0.36 ns early and sent a runt strobe (conv, ss_hot, cycle 9), and x1 read 2 to
* 14 mV away from a tight-tolerance run
.option klu method=gear bypass=0
* save only the vectors the measures read
.save v(clk) v(vsup) v(refp_s) v(refn_s) v(vcm_s) v(vcmi_s) i(vsup) i(vrefp) i(vrefn) i(vvcm) i(vvcmi)
.control
run
* find the window, cycles 21 to 60, from the clock itself
meas tran tstart when v(clk)=0.9 rise=21
meas tran tstop when v(clk)=0.9 rise=61
* compute the power each source delivers; the supply also feeds the reference current
let p_vdd = -v(vsup) * i(vsup)
let p_refp = -v(refp_s) * i(vrefp)
let p_refn = -v(refn_s) * i(vrefn)
let p_vcm = -v(vcm_s) * i(vvcm)
let p_vcmi = -v(vcmi_s) * i(vvcmi)
* average each power over the window
meas tran pvdd avg p_vdd from=$&tstart to=$&tstop
meas tran prefp avg p_refp from=$&tstart to=$&tstop
meas tran prefn avg p_refn from=$&tstart to=$&tstop
meas tran pvcm avg p_vcm from=$&tstart to=$&tstop
meas tran pvcmi avg p_vcmi from=$&tstart to=$&tstop
meas tran ivdd avg i(vsup) from=$&tstart to=$&tstop
* add each source's average power by its magnitude: a reference that sinks charge costs its own
* source as much as one that delivers it, and a signed sum would let the two cancel
let refs = abs(prefp) + abs(prefn) + abs(pvcm) + abs(pvcmi)
let power = (abs(pvdd) + refs) * 1e6
let supply_ua = -ivdd * 1e6
let refs_uw = refs * 1e6
* print the power, supply current and reference power
echo power_uw = $&power
echo supply_ua = $&supply_ua
echo refs_uw = $&refs_uw
.endc
.end
