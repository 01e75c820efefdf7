v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_ref: transmission gate that puts a Cs1 bottom plate on refp (1.4 V) or refn (0.4 V) in phase 2. g high closes it (dp or dn from dacsel). At refp the p half conducts alone, at refn the n half, so both are low-threshold: Ron 110 ohm at refn and 200 ohm at refp at tt and at ss, -40 C, 1.7 V; the plate arrives from vin (0.4 to 1.4 V) and settles within the first 10 ns. This Ron is in series with Cs1 inside the integrating loop, so it enters the settling time constant as 1 + 2 gm Ron. No static current.} -1400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -1400 0 0 0 {name=p1 lab=a}
C {iopin.sym} -1400 100 0 0 {name=p2 lab=b}
C {ipin.sym} -1400 200 0 0 {name=p3 lab=g}
C {ipin.sym} -1400 300 0 0 {name=p4 lab=gb}
C {iopin.sym} -1400 400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1400 500 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MN W 10: 110 ohm at refn, ss_cold} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP W=30 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=b}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=gb}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=a}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {MP W 30: 200 ohm at refp, ss_cold; with 2 pF a 0.4 ns time constant} 540 -90 0 0 0.2 0.2 {}
