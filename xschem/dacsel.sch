v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dacsel: DAC reference selection for int1, dp = ph2 AND q, dn = ph2 AND qb
supply 1.7 to 1.9 V, static CMOS, current only CV f of about 0.2 pF per output line
ph2 rising to dp or dn rising: 0.57 ns tt, 0.87 ns ss_cold; hand-over gap 0.52 ns tt (cmp_decision bench)
break before make: each NAND3 also takes the other side's late complement (dnb for dp, dpb for dn),
so if q flips inside phase 2 the side turning on waits until the other side's switch gates are off
assumes q/qb from the comparator SR latch (never both low) and ph2 from clkgen} -600 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -960 0 0 {name=p1 lab=q}
C {ipin.sym} -600 -920 0 0 {name=p2 lab=qb}
C {ipin.sym} -600 -880 0 0 {name=p3 lab=ph2}
C {opin.sym} -600 -840 0 0 {name=p4 lab=dp}
C {opin.sym} -600 -800 0 0 {name=p5 lab=dpb}
C {opin.sym} -600 -760 0 0 {name=p6 lab=dn}
C {opin.sym} -600 -720 0 0 {name=p7 lab=dnb}
C {iopin.sym} -600 -680 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -640 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mgppa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=dp_n}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ph2}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {dp gate: ph2, q and dn off} 40 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mgppb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=dp_n}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=q}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mgppc W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=dp_n}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=dnb}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mgpna W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=dp_n}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=gp_x}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=ph2}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mgpnb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=gp_x}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=gp_y}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=q}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mgpnc W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=gp_y}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=dnb}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mdpp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=dp}
C {lab_pin.sym} 1820 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=dp_n}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vdd}
T {0.2 pF line in about 0.3 ns} 1840 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mdpn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=dp}
C {lab_pin.sym} 2120 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=dp_n}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=Mpmp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l33 lab=dp_m}
C {lab_pin.sym} 2420 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l35 lab=dp_n}
C {lab_pin.sym} 2420 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Mpmn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l37 lab=dp_m}
C {lab_pin.sym} 2720 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2680 0 0 0 {name=l39 lab=dp_n}
C {lab_pin.sym} 2720 0 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mpbp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l41 lab=dpb}
C {lab_pin.sym} 20 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l43 lab=dp_m}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=vdd}
T {dpb one stage behind dp: the late edge gates dn} 40 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mpbn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l45 lab=dpb}
C {lab_pin.sym} 320 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l47 lab=dp_m}
C {lab_pin.sym} 320 200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=Mgnpa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l49 lab=dn_n}
C {lab_pin.sym} 620 170 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l51 lab=ph2}
C {lab_pin.sym} 620 200 0 1 {name=l52 lab=vdd}
T {dn gate: ph2, qb and dp off} 640 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=Mgnpb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l53 lab=dn_n}
C {lab_pin.sym} 920 170 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l55 lab=qb}
C {lab_pin.sym} 920 200 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=Mgnpc W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l57 lab=dn_n}
C {lab_pin.sym} 1220 170 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l59 lab=dpb}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mgnna W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l61 lab=dn_n}
C {lab_pin.sym} 1520 230 0 1 {name=l62 lab=gn_x}
C {lab_pin.sym} 1480 200 0 0 {name=l63 lab=ph2}
C {lab_pin.sym} 1520 200 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=Mgnnb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l65 lab=gn_x}
C {lab_pin.sym} 1820 230 0 1 {name=l66 lab=gn_y}
C {lab_pin.sym} 1780 200 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 1820 200 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=Mgnnc W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l69 lab=gn_y}
C {lab_pin.sym} 2120 230 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2080 200 0 0 {name=l71 lab=dpb}
C {lab_pin.sym} 2120 200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=Mdnp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l73 lab=dn}
C {lab_pin.sym} 2420 170 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=l75 lab=dn_n}
C {lab_pin.sym} 2420 200 0 1 {name=l76 lab=vdd}
T {0.2 pF line in about 0.3 ns} 2440 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=Mdnn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l77 lab=dn}
C {lab_pin.sym} 2720 230 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2680 200 0 0 {name=l79 lab=dn_n}
C {lab_pin.sym} 2720 200 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mnmp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l81 lab=dn_m}
C {lab_pin.sym} 20 370 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l83 lab=dn_n}
C {lab_pin.sym} 20 400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mnmn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l85 lab=dn_m}
C {lab_pin.sym} 320 430 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l87 lab=dn_n}
C {lab_pin.sym} 320 400 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Mnbp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l89 lab=dnb}
C {lab_pin.sym} 620 370 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l91 lab=dn_m}
C {lab_pin.sym} 620 400 0 1 {name=l92 lab=vdd}
T {dnb one stage behind dn: the late edge gates dp} 640 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=Mnbn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l93 lab=dnb}
C {lab_pin.sym} 920 430 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l95 lab=dn_m}
C {lab_pin.sym} 920 400 0 1 {name=l96 lab=vss}
