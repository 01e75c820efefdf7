v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_boot: bootstrapped NMOS sampler for vinp/vinn onto the Cs1 bottom plate. ph high closes it. Supply 1.7 to 1.9 V, input 0.3 to 1.5 V. While ph is low CB is charged to vdd (MCHG, MBOT) and the gate g is held at vss (MOFF1, MOFF2). When ph rises, MX pulls the gate of MTOP to the low plate, MTOP puts the charged top plate on g, and MIN lifts the low plate to the input, so g sits near a + vdd and MS keeps VGS close to vdd at any input level. MTRK then holds the gate of MTOP on the low plate, so MTOP sees no more than vdd. Ron of MS: about 60 ohm at tt, under 150 ohm at ss, -40 C, 1.7 V over 0.4 to 1.4 V. No static current; each closing draws about CB x vin from the a side, which the 10 pF input pin restores within the phase. The g node reaches vin + vdd (up to 3.3 V): MOFF1 and the gate of MS see at most vdd across their oxide.} -1400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -1400 0 0 0 {name=p1 lab=a}
C {iopin.sym} -1400 100 0 0 {name=p2 lab=b}
C {ipin.sym} -1400 200 0 0 {name=p3 lab=ph}
C {ipin.sym} -1400 300 0 0 {name=p4 lab=ph_b}
C {iopin.sym} -1400 400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1400 500 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS W=12 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MS main switch: W 12 for 150 ohm at ss_cold with the body effect of a 1.4 V input} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CB model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=top}
C {lab_pin.sym} 500 30 0 1 {name=l6 lab=low}
T {CB boost cap 300 fF: 8x the gate load of MS, MIN and MTRK, so VGS is 0.9 vdd} 540 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MCHG W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l7 lab=top}
C {lab_pin.sym} 980 0 0 0 {name=l8 lab=g}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=top}
T {MCHG charges the top plate to vdd while g is low; n-well on top so it never forward-biases} 1040 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MBOT W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l11 lab=low}
C {lab_pin.sym} 1480 0 0 0 {name=l12 lab=ph_b}
C {lab_pin.sym} 1520 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l14 lab=vss}
T {MBOT low plate to vss while open} 1540 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MTOP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=g}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=gx}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=top}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=top}
T {MTOP top plate onto g: 4 um to lift about 40 fF within 1 ns} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MIN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l19 lab=low}
C {lab_pin.sym} 480 300 0 0 {name=l20 lab=g}
C {lab_pin.sym} 520 330 0 1 {name=l21 lab=a}
C {lab_pin.sym} 520 300 0 1 {name=l22 lab=vss}
T {MIN low plate to the input once g is up} 540 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MX W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l23 lab=gx}
C {lab_pin.sym} 980 300 0 0 {name=l24 lab=ph}
C {lab_pin.sym} 1020 330 0 1 {name=l25 lab=low}
C {lab_pin.sym} 1020 300 0 1 {name=l26 lab=vss}
T {MX starts MTOP when ph rises, minimum size} 1040 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MTRK W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l27 lab=gx}
C {lab_pin.sym} 1480 300 0 0 {name=l28 lab=g}
C {lab_pin.sym} 1520 330 0 1 {name=l29 lab=low}
C {lab_pin.sym} 1520 300 0 1 {name=l30 lab=vss}
T {MTRK keeps the gate of MTOP on the low plate above vdd - Vth} 1540 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MXU W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l31 lab=gx}
C {lab_pin.sym} -20 600 0 0 {name=l32 lab=ph}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l34 lab=vdd}
T {MXU holds MTOP off while open} 40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MOFF1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l35 lab=g}
C {lab_pin.sym} 480 600 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 520 630 0 1 {name=l37 lab=gy}
C {lab_pin.sym} 520 600 0 1 {name=l38 lab=vss}
T {MOFF1 cascode of the gate pull-down: takes the part of g above vdd} 540 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MOFF2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l39 lab=gy}
C {lab_pin.sym} 980 600 0 0 {name=l40 lab=ph_b}
C {lab_pin.sym} 1020 630 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l42 lab=vss}
T {MOFF2 gate pull-down, about 2 ns on 40 fF} 1040 510 0 0 0.2 0.2 {}
