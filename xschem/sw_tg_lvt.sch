v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_tg_lvt: low-threshold transmission gate for mid-rail nodes (0.4 to 1.4 V)\ng high closes; gb is its complement from clkgen\nRon at 0.9 V: 2.0 kohm at ss, -40 C, 1.7 V (worst; ron run). The largest load is Cs1's 2 pF top plate on vcmi in int1, where 5 tau is about 20 ns at that Ron. Used in int1 (vcmi and Cg paths), int2 and the summer\njunction and overlap load about 10 fF on each side; no static current} -600 -1400 0 0 0.3 0.3 {}
C {iopin.sym} -600 -960 0 0 {name=p1 lab=a}
C {iopin.sym} -600 -920 0 0 {name=p2 lab=b}
C {ipin.sym} -600 -880 0 0 {name=p3 lab=g}
C {ipin.sym} -600 -840 0 0 {name=p4 lab=gb}
C {iopin.sym} -600 -800 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -760 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=g}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {M1 lvt NMOS: 5 kohm alone at 0.9 V, ss_cold} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=b}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=gb}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {M2 lvt PMOS: L 0.35 is the lvt minimum, W 2x M1} 340 -60 0 0 0.15 0.15 {}
