v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1: chopped folded cascode with switched-capacitor CMFB, the integrator-1 amplifier. Supply 1.7 to 1.9 V, -40 to 125 C. Inputs at vcmi = 0.6 V, outputs at vcm = 0.9 V. Bias set 1: unit 2.5 uA fast, 0.625 uA slow (rate = 0). Every mirror is one instance of the kit's device with mult = its unit count, the unit equal to its bias reference. Branch currents at tt, fast (slow a quarter): tail 78 uA, each sink 95 uA, each load 56 uA, 190 uA in all. Integration-phase loop (ota1_ac, int1's network): DC gain 61 to 65 dB, unity gain 26 to 43 MHz fast and 8 to 13 MHz slow, phase margin 79 to 82 deg over the corners. Integrator-1 step (ota1_step, u = -0.5, v = +1): 53 to 82 ns fast, 185 to 275 ns slow to 0.01 %; slew current 46 to 53 uA a side at tt. Noise at ss_hot, fast, integration phase: 14.1 nV/rtHz at f_u = 26 MHz (sinks 49 %, pair 25 %, loads 17 % of the power), in band 1.8 uV with the chopper. Chopper: chop and chopb are complementary full-swing clocks at fs/2 that swap just after phase 1 rises. The input chopper swaps the summing nodes onto the pair's gates and the folding chopper swaps the folding nodes onto the n cascodes, so the signal is swapped twice and stays in base band, while the pair and the sinks pass one swap and the loads pass the load chopper once: their 1/f noise and offset move to fs/2 and its odd harmonics. Their offset appears on x1 as a tone at fs/2. Neither sampling instant sees the swap, which falls in the hold phase. Kick: at the start of phase 2 the summing node falls by up to 0.45 V and the output behind Ci1 with it; CB keeps each n cascode conducting, but the falling output still comes within 17 to 48 mV of the cascode source fast, under the 75 mV of row ota1_fold_branch. Matching: the input pair as one common-centroid array of 80 units with dummies; the sink, load and tail units as arrays of their reference unit; CC, CR and CB pairs as matched units. Assumes: bias lines per the block contract with their 10 fF wire loads, ph1/ph2 non-overlapping with complements, chop/chopb from the clock generator (gate load about 0.45 pF a line), a feedback factor of 0.7 to 1 and about 0.3 pF of load on each output in phase 2 and 1.3 pF in phase 1.} -1200 -1500 0 0 0.3 0.3 {}
C {ipin.sym} -1150 -150 0 0 {name=p1 lab=inp}
C {ipin.sym} -1150 150 0 0 {name=p2 lab=inn}
C {opin.sym} 2300 0 0 1 {name=p3 lab=outp}
C {opin.sym} 2300 100 0 1 {name=p4 lab=outn}
C {ipin.sym} -1150 400 0 0 {name=p5 lab=vcm}
C {ipin.sym} -1150 440 0 0 {name=p6 lab=ph1}
C {ipin.sym} -1150 480 0 0 {name=p7 lab=ph1b}
C {ipin.sym} -1150 520 0 0 {name=p8 lab=ph2}
C {ipin.sym} -1150 560 0 0 {name=p9 lab=ph2b}
C {ipin.sym} -1150 600 0 0 {name=p10 lab=chop}
C {ipin.sym} -1150 640 0 0 {name=p11 lab=chopb}
C {ipin.sym} -1150 680 0 0 {name=p12 lab=vbp}
C {ipin.sym} -1150 720 0 0 {name=p13 lab=vbpc}
C {ipin.sym} -1150 760 0 0 {name=p14 lab=vbnc}
C {ipin.sym} -1150 800 0 0 {name=p15 lab=vbn}
C {iopin.sym} -450 -800 0 0 {name=p16 lab=vdd}
C {iopin.sym} -450 800 0 0 {name=p17 lab=vss}
N -450 -800 1320 -800 {lab=vdd}
N -450 800 20 800 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -100 0 0 {name=MIp W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -920 -100 0 0 {name=l1 lab=chop}
C {lab_pin.sym} -880 -100 0 1 {name=l2 lab=vss}
N -880 -130 -880 -150 {}
N -880 -70 -880 -50 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -750 -100 0 0 {name=MIpx W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -770 -100 0 0 {name=l3 lab=chopb}
C {lab_pin.sym} -730 -100 0 1 {name=l4 lab=vss}
N -730 -130 -730 -150 {}
N -730 -70 -730 50 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 100 0 0 {name=MIn W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -920 100 0 0 {name=l5 lab=chop}
C {lab_pin.sym} -880 100 0 1 {name=l6 lab=vss}
N -880 130 -880 150 {}
N -880 70 -880 50 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 100 0 0 {name=MInx W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -620 100 0 0 {name=l7 lab=chopb}
C {lab_pin.sym} -580 100 0 1 {name=l8 lab=vss}
N -580 130 -580 150 {}
N -580 70 -580 -50 {}
N -1150 -150 -730 -150 {lab=inp}
N -1150 150 -580 150 {lab=inn}
T {MIp, MIn straight on chop, MIpx, MInx crossed on chopb: input chopper, lvt nfet W 16 L 0.15 at vcmi, 0.2 kohm at ss_hot; its 4kTR is 2.4 nV/rtHz of the floor} -900 -330 0 0 0.2 0.2 {}
N -880 -50 -360 -50 {lab=gp}
N -360 -50 -360 -400 {lab=gp}
N -360 -400 -320 -400 {lab=gp}
N -880 50 -160 50 {lab=gn}
N -160 50 -160 -400 {lab=gn}
N -160 -400 -120 -400 {lab=gn}
C {lab_wire.sym} -880 -50 0 0 {name=l9 lab=gp}
C {lab_wire.sym} -880 50 0 0 {name=l10 lab=gn}
C {sky130_fd_pr/pfet_01v8.sym} -200 -650 0 0 {name=MT W=1 L=2 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -650 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} -180 -650 0 1 {name=l12 lab=vdd}
N -180 -680 -180 -800 {}
N -180 -620 -180 -500 {}
T {MT tail: 32 units (mult) of the vbp1 reference, pfet W 1 L 2; 78 uA at tt fast} -160 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -400 0 0 {name=MPp W=10 L=0.5 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -400 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -400 0 0 {name=MPn W=10 L=0.5 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -400 0 1 {name=l14 lab=vdd}
N -280 -430 -280 -500 {lab=vtail}
N -280 -500 -80 -500 {lab=vtail}
N -80 -500 -80 -430 {lab=vtail}
C {lab_wire.sym} -80 -500 0 1 {name=l15 lab=vtail}
T {MPp, MPn input pair: lvt W 10 L 0.5, 40 units a side, weak inversion: gm 0.70 mS at 39 uA at tt, gm/Id 15 at ss_hot; about 0.5 pF of gate a side; wells on vdd keep vtail high for the pair's drains. MPp (gate gp) drains into fold_n so that outp follows inp, as int1's feedback needs} -620 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MOp W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l16 lab=chop}
C {lab_pin.sym} 220 200 0 1 {name=l17 lab=vss}
N 220 170 220 150 {}
N 220 230 220 250 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 200 0 0 {name=MOpx W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 330 200 0 0 {name=l18 lab=chopb}
C {lab_pin.sym} 370 200 0 1 {name=l19 lab=vss}
N 370 170 370 150 {}
N 370 230 370 350 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MOn W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l20 lab=chop}
C {lab_pin.sym} 220 400 0 1 {name=l21 lab=vss}
N 220 430 220 450 {}
N 220 370 220 350 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MOnx W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l22 lab=chopb}
C {lab_pin.sym} 520 400 0 1 {name=l23 lab=vss}
N 520 430 520 450 {}
N 520 370 520 250 {}
N -80 -370 -80 150 {lab=fold_p}
N -80 150 370 150 {lab=fold_p}
N -280 -370 -280 450 {lab=fold_n}
N -280 450 520 450 {lab=fold_n}
C {lab_wire.sym} 370 150 0 1 {name=l24 lab=fold_p}
C {lab_wire.sym} 520 450 0 1 {name=l25 lab=fold_n}
T {MOp, MOn straight on chop, MOpx, MOnx crossed on chopb: folding chopper, nfet W 20 L 0.15, 60 ohm: 3 mV at 56 uA} 200 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MFp W=1 L=6 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 650 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 650 0 1 {name=l27 lab=vss}
N 20 620 20 150 {}
N 20 680 20 800 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 650 0 0 {name=MFn W=1 L=6 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 650 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} -180 650 0 1 {name=l29 lab=vss}
N -180 620 -180 450 {}
N -180 680 -180 800 {}
T {MFp, MFn folding sinks: 40 units (mult) of the vbn1 reference, nfet W 1 L 6; 95 uA, 1.25 times the tail; L 6 for low gm (gm/Id 3 at ss_hot): the largest term of the white floor} -200 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MCp W=60 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} 820 200 0 1 {name=l31 lab=vss}
N 220 250 820 250 {lab=casp}
N 820 230 820 250 {}
C {lab_wire.sym} 700 250 0 0 {name=l32 lab=casp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MCn W=60 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l33 lab=vbnc}
C {lab_pin.sym} 1020 300 0 1 {name=l34 lab=vss}
N 220 350 1020 350 {lab=casn}
N 1020 330 1020 350 {}
C {lab_wire.sym} 700 350 0 0 {name=l35 lab=casn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CBp model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 900 170 820 170 {}
N 900 230 820 230 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=CBn model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1100 270 1020 270 {}
N 1100 330 1020 330 {}
T {CBp, CBn 0.8 pF from each output to its cascode source: at the phase-2 kick the output falls and pulls the source down with it, so the cascode stays on and passes the pair's kick current; at f_u its current returns through the cascode to the same output} 1120 180 0 0 0.2 0.2 {}
T {MCp, MCn n cascodes: lvt W 60 L 1.5 on vbnc1 (nfet W 1 L 8 diode): sources at 0.37 to 0.41 V; L 1.5 for gain} 1060 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MQp W=200 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l36 lab=vbpc}
N 820 -100 850 -100 {}
N 850 -100 850 -150 {}
N 850 -150 820 -150 {}
N 820 -70 820 170 {lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MQn W=200 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l37 lab=vbpc}
N 1020 -100 1050 -100 {}
N 1050 -100 1050 -150 {}
N 1050 -150 1020 -150 {}
N 1020 -70 1020 270 {lab=outn}
T {MQp, MQn p cascodes: pfet W 200 L 1 in weak inversion, wells on their sources, on vbpc1 (pfet W 1 L 4 diode): 0.42 V across the loads at tt} 1060 -140 0 0 0.2 0.2 {}
N 820 0 2300 0 {lab=outp}
N 1020 100 2300 100 {lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -450 0 0 {name=MUp W=40 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -450 0 0 {name=l38 lab=chopb}
C {lab_pin.sym} 320 -450 0 1 {name=l39 lab=vdd}
N 320 -480 320 -500 {}
N 320 -420 320 -400 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -450 0 0 {name=MUpx W=40 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 430 -450 0 0 {name=l40 lab=chop}
C {lab_pin.sym} 470 -450 0 1 {name=l41 lab=vdd}
N 470 -480 470 -500 {}
N 470 -420 470 -300 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -250 0 0 {name=MUn W=40 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -250 0 0 {name=l42 lab=chopb}
C {lab_pin.sym} 320 -250 0 1 {name=l43 lab=vdd}
N 320 -220 320 -200 {}
N 320 -280 320 -300 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=MUnx W=40 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l44 lab=chop}
C {lab_pin.sym} 620 -250 0 1 {name=l45 lab=vdd}
N 620 -220 620 -200 {}
N 620 -280 620 -400 {}
N 320 -400 820 -400 {lab=pcas_p}
N 820 -130 820 -400 {}
N 320 -300 1020 -300 {lab=pcas_n}
N 1020 -130 1020 -300 {}
C {lab_wire.sym} 720 -400 0 0 {name=l46 lab=pcas_p}
C {lab_wire.sym} 920 -300 0 0 {name=l47 lab=pcas_n}
T {MUp, MUn straight (gate chopb), MUpx, MUnx crossed (gate chop): load chopper, lvt pfet W 40 L 0.35, 0.1 kohm: 6 mV at 56 uA} 660 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=MLp W=1 L=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -600 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 120 -600 0 1 {name=l49 lab=vdd}
N 120 -630 120 -800 {}
N 120 -570 120 -500 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MKp W=1 L=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -600 0 0 {name=l50 lab=cmfb}
C {lab_pin.sym} 220 -600 0 1 {name=l51 lab=vdd}
N 220 -630 220 -800 {}
N 220 -570 220 -500 {}
N 120 -500 470 -500 {lab=top_p}
C {lab_wire.sym} 120 -500 0 0 {name=l52 lab=top_p}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MLn W=1 L=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} 1220 -600 0 1 {name=l54 lab=vdd}
N 1220 -630 1220 -800 {}
N 1220 -570 1220 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=MKn W=1 L=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -600 0 0 {name=l55 lab=cmfb}
C {lab_pin.sym} 1320 -600 0 1 {name=l56 lab=vdd}
N 1320 -630 1320 -800 {}
N 1320 -570 1320 -200 {}
N 320 -200 1320 -200 {lab=top_n}
C {lab_wire.sym} 1320 -200 0 1 {name=l57 lab=top_n}
T {MLp 16 fixed and MKp 8 CMFB units (mult) of the vbp1 reference, pfet W 1 L 2: 56 uA a side, gm/Id 4 at ss_hot} 100 -760 0 0 0.2 0.2 {}
T {MLn 16 fixed and MKn 8 CMFB units of the vbp1 reference, as on the p side} 1360 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -150 0 0 {name=MSOpN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 -150 0 0 {name=l58 lab=ph1}
C {lab_pin.sym} 1720 -150 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -150 0 0 {name=MSOpP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -150 0 0 {name=l60 lab=ph1b}
C {lab_pin.sym} 1820 -150 0 1 {name=l61 lab=vdd}
N 1720 -180 1820 -180 {}
N 1720 -120 1820 -120 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 -150 0 0 {name=MSVpN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1930 -150 0 0 {name=l62 lab=ph2}
C {lab_pin.sym} 1970 -150 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 -150 0 0 {name=MSVpP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2030 -150 0 0 {name=l64 lab=ph2b}
C {lab_pin.sym} 2070 -150 0 1 {name=l65 lab=vdd}
N 1970 -180 2070 -180 {}
N 1970 -120 2070 -120 {}
N 1720 -120 1720 0 {}
C {lab_pin.sym} 2070 -120 0 1 {name=l66 lab=vcm}
N 1820 -180 1970 -180 {lab=crpo}
C {lab_wire.sym} 1970 -180 0 1 {name=l67 lab=crpo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -250 2 0 {name=CRp model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
N 1900 -220 1900 -180 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -350 0 0 {name=MSFpN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 -350 0 0 {name=l68 lab=ph1}
C {lab_pin.sym} 1720 -350 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -350 0 0 {name=MSFpP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -350 0 0 {name=l70 lab=ph1b}
C {lab_pin.sym} 1820 -350 0 1 {name=l71 lab=vdd}
N 1720 -380 1820 -380 {}
N 1720 -320 1820 -320 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 -350 0 0 {name=MSBpN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1930 -350 0 0 {name=l72 lab=ph2}
C {lab_pin.sym} 1970 -350 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 -350 0 0 {name=MSBpP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2030 -350 0 0 {name=l74 lab=ph2b}
C {lab_pin.sym} 2070 -350 0 1 {name=l75 lab=vdd}
N 1970 -380 2070 -380 {}
N 1970 -320 2070 -320 {}
N 1820 -320 1970 -320 {lab=crpb}
C {lab_wire.sym} 1970 -320 0 1 {name=l76 lab=crpb}
N 1900 -280 1900 -320 {}
C {lab_pin.sym} 1720 -380 0 0 {name=l77 lab=cmfb}
C {lab_pin.sym} 2070 -380 0 1 {name=l78 lab=vbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -150 2 0 {name=CCp model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 1600 -120 1600 0 {}
C {lab_pin.sym} 1600 -180 0 0 {name=l79 lab=cmfb}
T {CMFB: CCp, CCn (12 um, 0.29 pF) sense the output mean on cmfb; CRp, CRn (8.5 um, 0.15 pF) are charged to vcm - vbp in phase 2 and shared with cmfb in phase 1, so at rest cmfb - vbp = output mean - vcm. Sized twice the first ota1's: at 8.5 and 6 um the switches' charge and the drawn cmfb net's wiring moved the output mean 27 to 32 mV from the ideal level at the hot corners, fast. MS* switches: minimum lvt transmission gates} 1600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 250 0 0 {name=MSOnN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 250 0 0 {name=l80 lab=ph1}
C {lab_pin.sym} 1720 250 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 250 0 0 {name=MSOnP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 250 0 0 {name=l82 lab=ph1b}
C {lab_pin.sym} 1820 250 0 1 {name=l83 lab=vdd}
N 1720 220 1820 220 {}
N 1720 280 1820 280 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 250 0 0 {name=MSVnN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1930 250 0 0 {name=l84 lab=ph2}
C {lab_pin.sym} 1970 250 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 250 0 0 {name=MSVnP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2030 250 0 0 {name=l86 lab=ph2b}
C {lab_pin.sym} 2070 250 0 1 {name=l87 lab=vdd}
N 1970 220 2070 220 {}
N 1970 280 2070 280 {}
N 1720 220 1720 100 {}
C {lab_pin.sym} 2070 220 0 1 {name=l88 lab=vcm}
N 1820 280 1970 280 {lab=crno}
C {lab_wire.sym} 1970 280 0 1 {name=l89 lab=crno}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 350 0 0 {name=CRn model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
N 1900 320 1900 280 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 450 0 0 {name=MSFnN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 450 0 0 {name=l90 lab=ph1}
C {lab_pin.sym} 1720 450 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 450 0 0 {name=MSFnP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 450 0 0 {name=l92 lab=ph1b}
C {lab_pin.sym} 1820 450 0 1 {name=l93 lab=vdd}
N 1720 420 1820 420 {}
N 1720 480 1820 480 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 450 0 0 {name=MSBnN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1930 450 0 0 {name=l94 lab=ph2}
C {lab_pin.sym} 1970 450 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 450 0 0 {name=MSBnP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2030 450 0 0 {name=l96 lab=ph2b}
C {lab_pin.sym} 2070 450 0 1 {name=l97 lab=vdd}
N 1970 420 2070 420 {}
N 1970 480 2070 480 {}
N 1820 420 1970 420 {lab=crnb}
C {lab_wire.sym} 1970 420 0 1 {name=l98 lab=crnb}
N 1900 380 1900 420 {}
C {lab_pin.sym} 1720 480 0 0 {name=l99 lab=cmfb}
C {lab_pin.sym} 2070 480 0 1 {name=l100 lab=vbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 250 0 0 {name=CCn model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
N 1600 220 1600 100 {}
C {lab_pin.sym} 1600 280 0 0 {name=l101 lab=cmfb}
