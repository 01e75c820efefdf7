v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dacsel: DAC reference selection for int1
pv = ph2 and not yet dly: Cs1 bottom plates on vcm for the first 5.5 to 16.2 ns of phase 2, so the
input and reference halves of the phase-2 charge reach the summing nodes one after the other
dp = ph2 and re and q, dn = ph2 and re and qb, where re = delayed ph2 once pv is off
supply 1.7 to 1.9 V, static CMOS, current only CV f of about 0.2 pF per output line
break before make: each NAND4 also takes the other side's late complement (dnb for dp, dpb for dn),
so if q flips inside phase 2 the side turning on waits until the other side's switch gates are off
assumes q/qb from the comparator SR latch (never both low) and ph2 from clkgen} -600 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -960 0 0 {name=p1 lab=q}
C {ipin.sym} -600 -920 0 0 {name=p2 lab=qb}
C {ipin.sym} -600 -880 0 0 {name=p3 lab=ph2}
C {opin.sym} -600 -840 0 0 {name=p4 lab=dp}
C {opin.sym} -600 -800 0 0 {name=p5 lab=dpb}
C {opin.sym} -600 -760 0 0 {name=p6 lab=dn}
C {opin.sym} -600 -720 0 0 {name=p7 lab=dnb}
C {opin.sym} -600 -680 0 0 {name=p10 lab=pv}
C {opin.sym} -600 -640 0 0 {name=p11 lab=pvb}
C {iopin.sym} -600 -600 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mgppa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=dp_n}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ph2}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {dp gate: ph2, re, q and dn off} 40 -60 0 0 0.15 0.15 {}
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
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=gp_z}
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
T {dn gate: ph2, re, qb and dp off} 640 140 0 0 0.15 0.15 {}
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
C {lab_pin.sym} 2120 230 0 1 {name=l70 lab=gn_z}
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=Mgppd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l201 lab=dp_n}
C {lab_pin.sym} 1220 570 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l203 lab=re}
C {lab_pin.sym} 1220 600 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=Mgpnd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l205 lab=gp_z}
C {lab_pin.sym} 1520 630 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l207 lab=re}
C {lab_pin.sym} 1520 600 0 1 {name=l208 lab=vss}
T {fourth input of the dp gate} 1240 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=Mgnpd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l209 lab=dn_n}
C {lab_pin.sym} 1820 570 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l211 lab=re}
C {lab_pin.sym} 1820 600 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=Mgnnd W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l213 lab=gn_z}
C {lab_pin.sym} 2120 630 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 2080 600 0 0 {name=l215 lab=re}
C {lab_pin.sym} 2120 600 0 1 {name=l216 lab=vss}
T {fourth input of the dn gate} 1840 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mdln W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l217 lab=dly_n}
C {lab_pin.sym} 20 830 0 1 {name=l218 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l219 lab=ph2}
C {lab_pin.sym} 20 800 0 1 {name=l220 lab=vss}
T {long nfet discharges Cdl: vcm window 9.5 ns tt, 16.2 ns ss_hot, 5.5 ns ff_cold (cmp_decision)} 40 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=Mdlp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=l221 lab=dly_n}
C {lab_pin.sym} 320 770 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l223 lab=ph2}
C {lab_pin.sym} 320 800 0 1 {name=l224 lab=vdd}
T {resets dly_n within 1 to 2 ns of ph2 falling} 340 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=Cdl model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l225 lab=dly_n}
C {lab_pin.sym} 600 830 0 1 {name=l226 lab=vss}
T {Cdl: about 0.12 pF} 640 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=Mvpa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 830 0 1 {name=l227 lab=pv_n}
C {lab_pin.sym} 920 770 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l229 lab=ph2}
C {lab_pin.sym} 920 800 0 1 {name=l230 lab=vdd}
T {pv gate: ph2 and dlys high} 940 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=Mvpb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l231 lab=pv_n}
C {lab_pin.sym} 1220 770 0 1 {name=l232 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l233 lab=dlys}
C {lab_pin.sym} 1220 800 0 1 {name=l234 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=Mvna W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l235 lab=pv_n}
C {lab_pin.sym} 1520 830 0 1 {name=l236 lab=pv_x}
C {lab_pin.sym} 1480 800 0 0 {name=l237 lab=ph2}
C {lab_pin.sym} 1520 800 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=Mvnb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l239 lab=pv_x}
C {lab_pin.sym} 1820 830 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 1780 800 0 0 {name=l241 lab=dlys}
C {lab_pin.sym} 1820 800 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=Mpvp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 830 0 1 {name=l243 lab=pv}
C {lab_pin.sym} 2120 770 0 1 {name=l244 lab=vdd}
C {lab_pin.sym} 2080 800 0 0 {name=l245 lab=pv_n}
C {lab_pin.sym} 2120 800 0 1 {name=l246 lab=vdd}
T {pv line, 0.1 pF of switch gates} 2140 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=Mpvn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l247 lab=pv}
C {lab_pin.sym} 2420 830 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 2380 800 0 0 {name=l249 lab=pv_n}
C {lab_pin.sym} 2420 800 0 1 {name=l250 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 800 0 0 {name=Mvmp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 830 0 1 {name=l251 lab=pv_m}
C {lab_pin.sym} 2720 770 0 1 {name=l252 lab=vdd}
C {lab_pin.sym} 2680 800 0 0 {name=l253 lab=pv_n}
C {lab_pin.sym} 2720 800 0 1 {name=l254 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=Mvmn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l255 lab=pv_m}
C {lab_pin.sym} 3020 830 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 2980 800 0 0 {name=l257 lab=pv_n}
C {lab_pin.sym} 3020 800 0 1 {name=l258 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mpbvp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l259 lab=pvb}
C {lab_pin.sym} 20 970 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l261 lab=pv_m}
C {lab_pin.sym} 20 1000 0 1 {name=l262 lab=vdd}
T {pvb one stage behind pv} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=Mpbvn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l263 lab=pvb}
C {lab_pin.sym} 320 1030 0 1 {name=l264 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l265 lab=pv_m}
C {lab_pin.sym} 320 1000 0 1 {name=l266 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=Mrpa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l267 lab=re_x}
C {lab_pin.sym} 620 970 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l269 lab=pv_m}
C {lab_pin.sym} 620 1000 0 1 {name=l270 lab=vdd}
T {re gate: dlys low and pv off, so the references wait for the vcm switches} 640 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=Mrpb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1030 0 1 {name=l271 lab=re}
C {lab_pin.sym} 920 970 0 1 {name=l272 lab=re_x}
C {lab_pin.sym} 880 1000 0 0 {name=l273 lab=dlys}
C {lab_pin.sym} 920 1000 0 1 {name=l274 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=Mrna W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l275 lab=re}
C {lab_pin.sym} 1220 1030 0 1 {name=l276 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l277 lab=pv_m}
C {lab_pin.sym} 1220 1000 0 1 {name=l278 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=Mrnb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l279 lab=re}
C {lab_pin.sym} 1520 1030 0 1 {name=l280 lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=l281 lab=dlys}
C {lab_pin.sym} 1520 1000 0 1 {name=l282 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=Msq1p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l401 lab=dly}
C {lab_pin.sym} 1820 970 0 1 {name=l402 lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l403 lab=dly_n}
C {lab_pin.sym} 1820 1000 0 1 {name=l404 lab=vdd}
T {dly_n squared by two inverters, so the gates below see one fast edge} 1840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=Msq1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l405 lab=dly}
C {lab_pin.sym} 2120 1030 0 1 {name=l406 lab=vss}
C {lab_pin.sym} 2080 1000 0 0 {name=l407 lab=dly_n}
C {lab_pin.sym} 2120 1000 0 1 {name=l408 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=Msq2p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1030 0 1 {name=l409 lab=dlys}
C {lab_pin.sym} 2420 970 0 1 {name=l410 lab=vdd}
C {lab_pin.sym} 2380 1000 0 0 {name=l411 lab=dly}
C {lab_pin.sym} 2420 1000 0 1 {name=l412 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1000 0 0 {name=Msq2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=l413 lab=dlys}
C {lab_pin.sym} 2720 1030 0 1 {name=l414 lab=vss}
C {lab_pin.sym} 2680 1000 0 0 {name=l415 lab=dly}
C {lab_pin.sym} 2720 1000 0 1 {name=l416 lab=vss}
