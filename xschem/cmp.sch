v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp: StrongARM latch with an SR latch, q = 1 when inp > inn
supply 1.7 to 1.9 V; input common mode 0.9 V (vcm) from the summer top plates, about 1.26 pF per side
phc low: reset, xn xp outn outp precharged to vdd, the SR latch holds q through phase 2 and phase 1
phc rising: the tail turns on, the side of the higher input discharges first and outn (inp > inn) or
outp falls; equal inverters turn that into set or rst of a NOR SR latch
no static current; 0.57 uA average at 4 MHz (tt, cmp_decision bench)
offset 3 sigma 9.1 mV over 30 samples at tt (cmp_offset); decision for 1 mV: 0.90 ns tt, 1.28 ns ss_cold
matching: M1/M2, M3/M4, M5/M6 are separate devices of the same orientation (offset is their mismatch)
start: q is undefined until the first strobe; a bench or the top sets it with .ic} -600 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -960 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -920 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -880 0 0 {name=p3 lab=phc}
C {opin.sym} -600 -840 0 0 {name=p4 lab=q}
C {opin.sym} -600 -800 0 0 {name=p5 lab=qb}
C {iopin.sym} -600 -760 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -720 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=phc}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {M0 tail: strong at phc high for a fast start} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=xn}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {M1/M2 input pair: W*L 4 um2 for offset} 340 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M3 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=xn}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {M3/M4 latch NMOS: L 0.3 for matching} 940 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=xp}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M5 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {M5/M6 latch PMOS} 1540 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M6 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 1820 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 2120 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=phc}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vdd}
T {M7-M10 reset: small, one-side load only} 2140 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 2420 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l35 lab=phc}
C {lab_pin.sym} 2420 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 30 0 1 {name=l37 lab=xn}
C {lab_pin.sym} 2720 -30 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l39 lab=phc}
C {lab_pin.sym} 2720 0 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l41 lab=xp}
C {lab_pin.sym} 20 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l43 lab=phc}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=Mbsp W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l45 lab=di_set}
C {lab_pin.sym} 320 170 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 320 200 0 1 {name=l48 lab=vdd}
T {equal inverter loads on outn/outp: a latch gate input would load them by state} 340 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mbsn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l49 lab=di_set}
C {lab_pin.sym} 620 230 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 620 200 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=Mbrp W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l53 lab=di_rst}
C {lab_pin.sym} 920 170 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l55 lab=outp}
C {lab_pin.sym} 920 200 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mbrn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=di_rst}
C {lab_pin.sym} 1220 230 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l59 lab=outp}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=Msqpa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l61 lab=sq_x}
C {lab_pin.sym} 1520 170 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l63 lab=di_rst}
C {lab_pin.sym} 1520 200 0 1 {name=l64 lab=vdd}
T {NOR SR latch: set clears qb, q follows} 1540 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=Msqpb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l65 lab=q}
C {lab_pin.sym} 1820 170 0 1 {name=l66 lab=sq_x}
C {lab_pin.sym} 1780 200 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 1820 200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=Msqna W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l69 lab=q}
C {lab_pin.sym} 2120 230 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2080 200 0 0 {name=l71 lab=di_rst}
C {lab_pin.sym} 2120 200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=Msqnb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l73 lab=q}
C {lab_pin.sym} 2420 230 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l75 lab=qb}
C {lab_pin.sym} 2420 200 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 200 0 0 {name=Msbpa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 230 0 1 {name=l77 lab=sb_x}
C {lab_pin.sym} 2720 170 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 2680 200 0 0 {name=l79 lab=di_set}
C {lab_pin.sym} 2720 200 0 1 {name=l80 lab=vdd}
T {NOR SR latch: rst clears q} 2740 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Msbpb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l81 lab=qb}
C {lab_pin.sym} 20 370 0 1 {name=l82 lab=sb_x}
C {lab_pin.sym} -20 400 0 0 {name=l83 lab=q}
C {lab_pin.sym} 20 400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Msbna W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 320 430 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l87 lab=di_set}
C {lab_pin.sym} 320 400 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Msbnb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 620 430 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l91 lab=q}
C {lab_pin.sym} 620 400 0 1 {name=l92 lab=vss}
