* bench sources of the whole modulator, each through a real source impedance; the supply and every
* source ramp together from 0 V over tramp, and the clock starts when the ramp ends
.param tramp = 1u

* supply
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 0.5
Cdec vdd 0 1n

* references and common modes: 20 ohm with 200 pF at the pin
vrefp refp_s 0 pwl(0 0 {tramp} 1.4)
rrefp refp_s refp 20
Crefp refp 0 200p
vrefn refn_s 0 pwl(0 0 {tramp} 0.4)
rrefn refn_s refn 20
Crefn refn 0 200p
vvcm vcm_s 0 pwl(0 0 {tramp} 0.9)
rvcm vcm_s vcm 20
Cvcm vcm 0 200p
vvcmi vcmi_s 0 pwl(0 0 {tramp} 0.6)
rvcmi vcmi_s vcmi 20
Cvcmi vcmi 0 200p

* reference current: 5 uA into the pin from the supply, 1 pF at the pin
iiref vsup iref pwl(0 0 {tramp} 5u)
Ciref iref 0 1p

* the decimator's register input loads dout
xload dout 0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
