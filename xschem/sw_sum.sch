v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_sum: low-threshold transmission gate between the Cs1 top plate and the OTA summing node of integrator 1. g high closes it (ph2e). The node idles at vcmi = 0.6 V and kicks over 0.0 to 1.34 V when phase 2 starts (ota1_step, every corner and mode), so the n half carries the low part and the p half the high part. Ron about 40 ohm at 0.6 V and 2 x 60 ohm over the kick at ss, -40 C, 1.7 V: with gm_eff 1 mA/V the switch adds about 10 % to the settling time constant. Junction load about 40 fF each side, all on a virtual ground. No static current.} -1400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -1400 0 0 0 {name=p1 lab=a}
C {iopin.sym} -1400 100 0 0 {name=p2 lab=b}
C {ipin.sym} -1400 200 0 0 {name=p3 lab=g}
C {ipin.sym} -1400 300 0 0 {name=p4 lab=gb}
C {iopin.sym} -1400 400 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1400 500 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MN W 20: 80 ohm at vcmi, ss_cold} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP W=20 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=b}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=gb}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=a}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {MP W 20: covers the upward kick where MN fades} 540 -90 0 0 0.2 0.2 {}
