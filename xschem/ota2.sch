v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota2: folded cascode with switched-capacitor CMFB, integrator 2. Supply 1.7 to 1.9 V. Bias set 2 (unit 1.25 uA fast, 0.3125 uA slow): tail 10 units, each folding sink 12 units, each output branch 7 units; 30 uA fast, 7.5 uA slow. lvt pfet input pair at vcmi 0.6 V, bulk on the tail. Output common mode vcm 0.9 V; outp - outn = A (inp - inn). Gain, phase margin and settling: see the ota2_ac and int2_check benches. Folding nodes sit near 0.2 V because the vbnc line is only about 90 mV above vbn at this unit current, so the n cascodes are lvt devices at low density; the p cascodes run at four times the reference W/L for the same reason. CMFB: Cc (100 fF) from each output to cmfb; Cs (50 fF) is charged to vcm - vbn in phase 2 and laid across Cc in phase 1, so in steady state cmfb = vbn + (output common mode - vcm). cmfb drives 4 of the 12 sink units on each side. Cs leaves the outputs in phase 2, the integration phase. Mirror devices are repeated reference units (mult) because a single wide finger does not carry k unit currents in this kit. Assumes: bias set 2 lines, vcm from a low-impedance source, the non-overlapping phases ph1/ph2 and their complements.} -1200 -600 0 0 0.3 0.3 {}
C {ipin.sym} -1400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -1400 100 0 0 {name=p2 lab=inn}
C {opin.sym} -1400 200 0 0 {name=p3 lab=outp}
C {opin.sym} -1400 300 0 0 {name=p4 lab=outn}
C {ipin.sym} -1400 400 0 0 {name=p5 lab=vcm}
C {ipin.sym} -1400 500 0 0 {name=p6 lab=ph1}
C {ipin.sym} -1400 600 0 0 {name=p7 lab=ph1b}
C {ipin.sym} -1400 700 0 0 {name=p8 lab=ph2}
C {ipin.sym} -1400 800 0 0 {name=p9 lab=ph2b}
C {ipin.sym} -1400 900 0 0 {name=p10 lab=vbp}
C {ipin.sym} -1400 1000 0 0 {name=p11 lab=vbpc}
C {ipin.sym} -1400 1100 0 0 {name=p12 lab=vbnc}
C {ipin.sym} -1400 1200 0 0 {name=p13 lab=vbn}
C {iopin.sym} -1400 1300 0 0 {name=p14 lab=vdd}
C {iopin.sym} -1400 1400 0 0 {name=p15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MT W=2 L=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {MT: tail: 10 reference units, 12.5 uA fast} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -200 0 0 {name=M1 W=5 L=0.35 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -170 0 1 {name=l5 lab=foldn}
C {lab_pin.sym} -220 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -180 -230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -180 -200 0 1 {name=l8 lab=tail}
T {M1: M1/M2 input pair: lvt, W 40 L 0.35, weak inversion, gm about 0.1 mA/V at 6.25 uA; bulk on tail} -160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M2 W=5 L=0.35 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l9 lab=foldp}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -230 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=M3 W=1 L=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l13 lab=foldn}
C {lab_pin.sym} -420 200 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} -380 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -380 200 0 1 {name=l16 lab=vss}
T {M3: M3/M4 sinks: 8 reference units on vbn} -360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 W=1 L=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=foldp}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 420 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=M5 W=1 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l21 lab=foldn}
C {lab_pin.sym} -220 200 0 0 {name=l22 lab=cmfb}
C {lab_pin.sym} -180 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -180 200 0 1 {name=l24 lab=vss}
T {M5: M5/M6 CMFB sinks: 4 reference units on cmfb, which sits near vbn} -160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M6 W=1 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=foldp}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=cmfb}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=M7 W=2 L=0.5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l29 lab=outn}
C {lab_pin.sym} -220 0 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} -180 30 0 1 {name=l31 lab=foldn}
C {lab_pin.sym} -180 0 0 1 {name=l32 lab=vss}
T {M7: M7/M8 n cascodes: lvt W 2 L 0.5 x7, 8.75 uA, folding node near 0.2 V} -160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M8 W=2 L=0.5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 220 30 0 1 {name=l35 lab=foldp}
C {lab_pin.sym} 220 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 -200 0 0 {name=M9 W=4 L=0.5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -170 0 1 {name=l37 lab=outn}
C {lab_pin.sym} -620 -200 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} -580 -230 0 1 {name=l39 lab=srcn}
C {lab_pin.sym} -580 -200 0 1 {name=l40 lab=vdd}
T {M9: M9/M10 p cascodes: W 4 L 0.5 x7, source node 0.23 V below vdd} -560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M10 W=4 L=0.5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 580 -200 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} 620 -230 0 1 {name=l43 lab=srcp}
C {lab_pin.sym} 620 -200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 -400 0 0 {name=M11 W=2 L=1 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -370 0 1 {name=l45 lab=srcn}
C {lab_pin.sym} -620 -400 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} -580 -430 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -580 -400 0 1 {name=l48 lab=vdd}
T {M11: M11/M12 p sources: 7 reference units, 8.75 uA} -560 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M12 W=2 L=1 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l49 lab=srcp}
C {lab_pin.sym} 580 -400 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 620 -430 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CCP model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l53 lab=cmfb}
C {lab_pin.sym} 1000 30 0 1 {name=l54 lab=outp}
T {CCP: Cc: 100 fF, bottom plate on the output} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CCN model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l55 lab=cmfb}
C {lab_pin.sym} 1200 30 0 1 {name=l56 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CSP model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l57 lab=csp_t}
C {lab_pin.sym} 1400 30 0 1 {name=l58 lab=csp_b}
T {CSP: Cs: 50 fF, half of Cc, refreshes cmfb in a few cycles} 1440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CSN model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l59 lab=csn_t}
C {lab_pin.sym} 1600 30 0 1 {name=l60 lab=csn_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MS1p_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l61 lab=csp_b}
C {lab_pin.sym} 980 300 0 0 {name=l62 lab=ph1}
C {lab_pin.sym} 1020 330 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 1020 300 0 1 {name=l64 lab=vss}
T {MS1p_n: output-side switches: minimum lvt transmission gates, Cs is only 50 fF} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MS1p_p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l65 lab=csp_b}
C {lab_pin.sym} 1180 300 0 0 {name=l66 lab=ph1b}
C {lab_pin.sym} 1220 270 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 1220 300 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MS1p_t W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l69 lab=csp_t}
C {lab_pin.sym} 1380 300 0 0 {name=l70 lab=ph1}
C {lab_pin.sym} 1420 330 0 1 {name=l71 lab=cmfb}
C {lab_pin.sym} 1420 300 0 1 {name=l72 lab=vss}
T {MS1p_t: cmfb-side switches: nfet only, the node sits near 0.6 V} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=MS2p_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l73 lab=csp_b}
C {lab_pin.sym} 980 500 0 0 {name=l74 lab=ph2}
C {lab_pin.sym} 1020 530 0 1 {name=l75 lab=vcm}
C {lab_pin.sym} 1020 500 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MS2p_p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l77 lab=csp_b}
C {lab_pin.sym} 1180 500 0 0 {name=l78 lab=ph2b}
C {lab_pin.sym} 1220 470 0 1 {name=l79 lab=vcm}
C {lab_pin.sym} 1220 500 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MS2p_t W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l81 lab=csp_t}
C {lab_pin.sym} 1380 500 0 0 {name=l82 lab=ph2}
C {lab_pin.sym} 1420 530 0 1 {name=l83 lab=vbn}
C {lab_pin.sym} 1420 500 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MS1n_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l85 lab=csn_b}
C {lab_pin.sym} 1780 300 0 0 {name=l86 lab=ph1}
C {lab_pin.sym} 1820 330 0 1 {name=l87 lab=outn}
C {lab_pin.sym} 1820 300 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MS1n_p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l89 lab=csn_b}
C {lab_pin.sym} 1980 300 0 0 {name=l90 lab=ph1b}
C {lab_pin.sym} 2020 270 0 1 {name=l91 lab=outn}
C {lab_pin.sym} 2020 300 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MS1n_t W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l93 lab=csn_t}
C {lab_pin.sym} 2180 300 0 0 {name=l94 lab=ph1}
C {lab_pin.sym} 2220 330 0 1 {name=l95 lab=cmfb}
C {lab_pin.sym} 2220 300 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 500 0 0 {name=MS2n_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l97 lab=csn_b}
C {lab_pin.sym} 1780 500 0 0 {name=l98 lab=ph2}
C {lab_pin.sym} 1820 530 0 1 {name=l99 lab=vcm}
C {lab_pin.sym} 1820 500 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 500 0 0 {name=MS2n_p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l101 lab=csn_b}
C {lab_pin.sym} 1980 500 0 0 {name=l102 lab=ph2b}
C {lab_pin.sym} 2020 470 0 1 {name=l103 lab=vcm}
C {lab_pin.sym} 2020 500 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=MS2n_t W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l105 lab=csn_t}
C {lab_pin.sym} 2180 500 0 0 {name=l106 lab=ph2}
C {lab_pin.sym} 2220 530 0 1 {name=l107 lab=vbn}
C {lab_pin.sym} 2220 500 0 1 {name=l108 lab=vss}
