v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1: recycling folded cascode with switched-capacitor CMFB, the integrator-1 amplifier. Supply 1.7 to 1.9 V. Inputs at vcmi = 0.6 V, outputs at vcm = 0.9 V, +/-0.25 V each side at full gain. Bias set 1 (unit 2.5 uA fast, 0.625 uA slow). Branch currents fast (slow): tail 40 (10) uA, each output branch about 52 (13) uA, about 145 (33) uA in all. Each input side is four equal lvt PMOS units: three feed the diode MD, whose mirror MM (1:4) sinks from the opposite folding node, and one feeds its folding node directly, so gm_eff is about 10 units' gm and the slew current is 42 uA per side at tt (worst side, median over the slew) from a 40 uA tail. The fixed sink MF (6 units) stays 1.5 x above the 10 uA peak of the direct unit, so no cascode turns off in steady slew; the kick at the start of phase 2 dips it below 1 uA for about 2 ns. DC gain 67 to 70 dB, loop unity gain 32 to 50 MHz at beta 0.77 (fast), phase margin 82 to 88 deg. CMFB: CC senses the output mean on cmfb; CR is charged to vcm - vbp in phase 2 and shares with CC in phase 1, so at rest cmfb - vbp = outcm - vcm and the output mean is within 40 mV of vcm. MK (10 units of the 30-unit load) is the controlled part. Matching: the eight input units as one common-centroid array with dummies; MD/MM and the CC/CR pairs each as matched units. Assumes: bias lines per the block contract with their 10 fF wire loads, ph1/ph2 non-overlapping with complements, a feedback factor of 0.7 to 1 and about 1 pF of load on each output.} -1400 -700 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT W=32 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vtail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {MT tail: 16 units, 40 uA} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MAp1 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=dia_p}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=vtail}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vtail}
T {MAp1 input unit to the diode: 5 uA, weak inversion, lvt so vcmi - kick fits at ss_cold} 540 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MAp2 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=dia_p}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 1020 -30 0 1 {name=l11 lab=vtail}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vtail}
T {MAp2 input unit to the diode: 5 uA, weak inversion, lvt so vcmi - kick fits at ss_cold} 1040 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MAp3 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l13 lab=dia_p}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1520 -30 0 1 {name=l15 lab=vtail}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vtail}
T {MAp3 input unit to the diode: 5 uA, weak inversion, lvt so vcmi - kick fits at ss_cold} 1540 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MBp W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l17 lab=fold_n}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 lab=vtail}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vtail}
T {MBp direct input unit into the folding node, same unit} 2040 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=MAn1 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l21 lab=dia_n}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 2520 -30 0 1 {name=l23 lab=vtail}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=vtail}
T {MAn1 input unit to the diode: 5 uA, weak inversion, lvt so vcmi - kick fits at ss_cold} 2540 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MAn2 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=dia_n}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=vtail}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vtail}
T {MAn2 input unit to the diode: 5 uA, weak inversion, lvt so vcmi - kick fits at ss_cold} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=MAn3 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l29 lab=dia_n}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 520 270 0 1 {name=l31 lab=vtail}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=vtail}
T {MAn3 input unit to the diode: 5 uA, weak inversion, lvt so vcmi - kick fits at ss_cold} 540 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MBn W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l33 lab=fold_p}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 1020 270 0 1 {name=l35 lab=vtail}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=vtail}
T {MBn direct input unit into the folding node, same unit} 1040 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=MDp W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l37 lab=dia_p}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=dia_p}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=vss}
T {MDp mirror diode, 15 uA: lvt keeps the input units 0.3 V out of triode at ff_hot} 1540 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MMp W=12 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l41 lab=fold_p}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=dia_p}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l44 lab=vss}
T {MMp recycling mirror 1:4, about 3 in effect at its lower drain voltage; L 0.5 puts its pole near 1 GHz} 2040 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MFp W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l45 lab=fold_p}
C {lab_pin.sym} 2480 300 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 2520 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2520 300 0 1 {name=l48 lab=vss}
T {MFp fixed folding sink, 6 units: 1.5 x the direct unit's 10 uA slew peak} 2540 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MCp W=84 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=vbnc}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=fold_p}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {MCp n cascode: lvt on vbnc leaves 0.25 V across the sinks in slow mode, L 1 for gain} 40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MQp W=168 L=1 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=vbpc}
C {lab_pin.sym} 520 570 0 1 {name=l55 lab=top_p}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vdd}
T {MQp p cascode at a quarter of the reference density: 0.25 V across the loads at ss_cold} 540 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MLp W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l57 lab=top_p}
C {lab_pin.sym} 980 600 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1020 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 600 0 1 {name=l60 lab=vdd}
T {MLp fixed load, 20 units; at its low drain voltage each unit gives about 1.75 uA} 1040 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MKp W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l61 lab=top_p}
C {lab_pin.sym} 1480 600 0 0 {name=l62 lab=cmfb}
C {lab_pin.sym} 1520 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1520 600 0 1 {name=l64 lab=vdd}
T {MKp CMFB-controlled load, 10 units} 1540 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CCp model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 2000 630 0 1 {name=l66 lab=cmfb}
T {CCp sense 150 fF: twice the MK gate load on cmfb} 2040 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 600 0 0 {name=CRp model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 570 0 1 {name=l67 lab=crpo}
C {lab_pin.sym} 2500 630 0 1 {name=l68 lab=crpb}
T {CRp refresh 77 fF: moves cmfb by half the error each cycle} 2540 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=SOpN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l69 lab=crpo}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=ph1}
C {lab_pin.sym} 20 930 0 1 {name=l71 lab=outp}
C {lab_pin.sym} 20 900 0 1 {name=l72 lab=vss}
T {SOpN CMFB switch, minimum lvt} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 900 0 0 {name=SOpP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l73 lab=crpo}
C {lab_pin.sym} 480 900 0 0 {name=l74 lab=ph1b}
C {lab_pin.sym} 520 870 0 1 {name=l75 lab=outp}
C {lab_pin.sym} 520 900 0 1 {name=l76 lab=vdd}
T {SOpP CMFB switch, minimum lvt} 540 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 900 0 0 {name=SVpN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l77 lab=crpo}
C {lab_pin.sym} 980 900 0 0 {name=l78 lab=ph2}
C {lab_pin.sym} 1020 930 0 1 {name=l79 lab=vcm}
C {lab_pin.sym} 1020 900 0 1 {name=l80 lab=vss}
T {SVpN CMFB switch, minimum lvt} 1040 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 900 0 0 {name=SVpP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l81 lab=crpo}
C {lab_pin.sym} 1480 900 0 0 {name=l82 lab=ph2b}
C {lab_pin.sym} 1520 870 0 1 {name=l83 lab=vcm}
C {lab_pin.sym} 1520 900 0 1 {name=l84 lab=vdd}
T {SVpP CMFB switch, minimum lvt} 1540 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 900 0 0 {name=SFpN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l85 lab=crpb}
C {lab_pin.sym} 1980 900 0 0 {name=l86 lab=ph1}
C {lab_pin.sym} 2020 930 0 1 {name=l87 lab=cmfb}
C {lab_pin.sym} 2020 900 0 1 {name=l88 lab=vss}
T {SFpN CMFB switch, minimum lvt} 2040 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 900 0 0 {name=SFpP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 930 0 1 {name=l89 lab=crpb}
C {lab_pin.sym} 2480 900 0 0 {name=l90 lab=ph1b}
C {lab_pin.sym} 2520 870 0 1 {name=l91 lab=cmfb}
C {lab_pin.sym} 2520 900 0 1 {name=l92 lab=vdd}
T {SFpP CMFB switch, minimum lvt} 2540 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=SBpN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l93 lab=crpb}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=ph2}
C {lab_pin.sym} 20 1230 0 1 {name=l95 lab=vbp}
C {lab_pin.sym} 20 1200 0 1 {name=l96 lab=vss}
T {SBpN CMFB switch, minimum lvt} 40 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1200 0 0 {name=SBpP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1230 0 1 {name=l97 lab=crpb}
C {lab_pin.sym} 480 1200 0 0 {name=l98 lab=ph2b}
C {lab_pin.sym} 520 1170 0 1 {name=l99 lab=vbp}
C {lab_pin.sym} 520 1200 0 1 {name=l100 lab=vdd}
T {SBpP CMFB switch, minimum lvt} 540 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1200 0 0 {name=MDn W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l101 lab=dia_n}
C {lab_pin.sym} 980 1200 0 0 {name=l102 lab=dia_n}
C {lab_pin.sym} 1020 1230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1020 1200 0 1 {name=l104 lab=vss}
T {MDn mirror diode, 15 uA: lvt keeps the input units 0.3 V out of triode at ff_hot} 1040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1200 0 0 {name=MMn W=12 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l105 lab=fold_n}
C {lab_pin.sym} 1480 1200 0 0 {name=l106 lab=dia_n}
C {lab_pin.sym} 1520 1230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l108 lab=vss}
T {MMn recycling mirror 1:4, about 3 in effect at its lower drain voltage; L 0.5 puts its pole near 1 GHz} 1540 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MFn W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l109 lab=fold_n}
C {lab_pin.sym} 1980 1200 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 2020 1230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l112 lab=vss}
T {MFn fixed folding sink, 6 units: 1.5 x the direct unit's 10 uA slew peak} 2040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1200 0 0 {name=MCn W=84 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l113 lab=outn}
C {lab_pin.sym} 2480 1200 0 0 {name=l114 lab=vbnc}
C {lab_pin.sym} 2520 1230 0 1 {name=l115 lab=fold_n}
C {lab_pin.sym} 2520 1200 0 1 {name=l116 lab=vss}
T {MCn n cascode: lvt on vbnc leaves 0.25 V across the sinks in slow mode, L 1 for gain} 2540 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MQn W=168 L=1 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l117 lab=outn}
C {lab_pin.sym} -20 1500 0 0 {name=l118 lab=vbpc}
C {lab_pin.sym} 20 1470 0 1 {name=l119 lab=top_n}
C {lab_pin.sym} 20 1500 0 1 {name=l120 lab=vdd}
T {MQn p cascode at a quarter of the reference density: 0.25 V across the loads at ss_cold} 40 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1500 0 0 {name=MLn W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1530 0 1 {name=l121 lab=top_n}
C {lab_pin.sym} 480 1500 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 520 1470 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 520 1500 0 1 {name=l124 lab=vdd}
T {MLn fixed load, 20 units; at its low drain voltage each unit gives about 1.75 uA} 540 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MKn W=20 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 1 {name=l125 lab=top_n}
C {lab_pin.sym} 980 1500 0 0 {name=l126 lab=cmfb}
C {lab_pin.sym} 1020 1470 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1020 1500 0 1 {name=l128 lab=vdd}
T {MKn CMFB-controlled load, 10 units} 1040 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1500 0 0 {name=CCn model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 1 {name=l129 lab=outn}
C {lab_pin.sym} 1500 1530 0 1 {name=l130 lab=cmfb}
T {CCn sense 150 fF: twice the MK gate load on cmfb} 1540 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1500 0 0 {name=CRn model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 1 {name=l131 lab=crno}
C {lab_pin.sym} 2000 1530 0 1 {name=l132 lab=crnb}
T {CRn refresh 77 fF: moves cmfb by half the error each cycle} 2040 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1500 0 0 {name=SOnN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 1 {name=l133 lab=crno}
C {lab_pin.sym} 2480 1500 0 0 {name=l134 lab=ph1}
C {lab_pin.sym} 2520 1530 0 1 {name=l135 lab=outn}
C {lab_pin.sym} 2520 1500 0 1 {name=l136 lab=vss}
T {SOnN CMFB switch, minimum lvt} 2540 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=SOnP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l137 lab=crno}
C {lab_pin.sym} -20 1800 0 0 {name=l138 lab=ph1b}
C {lab_pin.sym} 20 1770 0 1 {name=l139 lab=outn}
C {lab_pin.sym} 20 1800 0 1 {name=l140 lab=vdd}
T {SOnP CMFB switch, minimum lvt} 40 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1800 0 0 {name=SVnN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l141 lab=crno}
C {lab_pin.sym} 480 1800 0 0 {name=l142 lab=ph2}
C {lab_pin.sym} 520 1830 0 1 {name=l143 lab=vcm}
C {lab_pin.sym} 520 1800 0 1 {name=l144 lab=vss}
T {SVnN CMFB switch, minimum lvt} 540 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1800 0 0 {name=SVnP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l145 lab=crno}
C {lab_pin.sym} 980 1800 0 0 {name=l146 lab=ph2b}
C {lab_pin.sym} 1020 1770 0 1 {name=l147 lab=vcm}
C {lab_pin.sym} 1020 1800 0 1 {name=l148 lab=vdd}
T {SVnP CMFB switch, minimum lvt} 1040 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1800 0 0 {name=SFnN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l149 lab=crnb}
C {lab_pin.sym} 1480 1800 0 0 {name=l150 lab=ph1}
C {lab_pin.sym} 1520 1830 0 1 {name=l151 lab=cmfb}
C {lab_pin.sym} 1520 1800 0 1 {name=l152 lab=vss}
T {SFnN CMFB switch, minimum lvt} 1540 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1800 0 0 {name=SFnP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l153 lab=crnb}
C {lab_pin.sym} 1980 1800 0 0 {name=l154 lab=ph1b}
C {lab_pin.sym} 2020 1770 0 1 {name=l155 lab=cmfb}
C {lab_pin.sym} 2020 1800 0 1 {name=l156 lab=vdd}
T {SFnP CMFB switch, minimum lvt} 2040 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1800 0 0 {name=SBnN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 1 {name=l157 lab=crnb}
C {lab_pin.sym} 2480 1800 0 0 {name=l158 lab=ph2}
C {lab_pin.sym} 2520 1830 0 1 {name=l159 lab=vbp}
C {lab_pin.sym} 2520 1800 0 1 {name=l160 lab=vss}
T {SBnN CMFB switch, minimum lvt} 2540 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=SBnP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l161 lab=crnb}
C {lab_pin.sym} -20 2100 0 0 {name=l162 lab=ph2b}
C {lab_pin.sym} 20 2070 0 1 {name=l163 lab=vbp}
C {lab_pin.sym} 20 2100 0 1 {name=l164 lab=vdd}
T {SBnP CMFB switch, minimum lvt} 40 2010 0 0 0.2 0.2 {}
