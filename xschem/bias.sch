v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: mirror bank for both OTAs. Supply 1.7 to 1.9 V. iref (5 uA into the pin) is sunk by MN0, 16 units of nfet W 1 L 4 at 0.31 uA each (one instance with mult 16) (L 4 keeps the sinks insensitive to their drain level). Each p line is a diode-connected reference (set 1: pfet W 1 L 2 for vbp1, W 1 L 4 for vbpc1; set 2: pfet W 2 L 1 and W 2 L 4) fed by an nfet sink of four equal units built of the same W 1 L 4 device; each n line is a diode-connected reference (set 1: nfet W 1 L 6 for vbn1, W 1 L 8 for vbnc1; set 2: nfet W 1 L 1 and W 1 L 4) fed by a unit of vbp1 or vbp2. Unit currents: set 1 2.5 uA fast, 0.625 uA slow; set 2 1.25 uA fast, 0.3125 uA slow. rate high closes the series switches of three units of every sink, so every line scales by four units to one; bias_check reads 3.83 to 3.98 over the corners; vbpc1 at ss_cold is lowest (3.83), and the n lines sit low because their pfet sources see other drain levels at the two rates. Branch currents: 15 uA fast, 3.75 uA slow, plus iref. rate is squared up by two small inverters (rate_b, rate_buf); they draw no static current. No start-up circuit is needed: every branch is a plain mirror of the external current. Each line carries 0.5 pF of MIM decoupling to its rail against switching kicks from the OTAs. Assumes: iref from a high-impedance source, the OTAs mirror each line with devices of the reference length.} -1200 -600 0 0 0.3 0.3 {}
C {ipin.sym} -1400 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -1400 100 0 0 {name=p2 lab=rate}
C {opin.sym} -1400 200 0 0 {name=p3 lab=vbp1}
C {opin.sym} -1400 300 0 0 {name=p4 lab=vbpc1}
C {opin.sym} -1400 400 0 0 {name=p5 lab=vbnc1}
C {opin.sym} -1400 500 0 0 {name=p6 lab=vbn1}
C {opin.sym} -1400 600 0 0 {name=p7 lab=vbp2}
C {opin.sym} -1400 700 0 0 {name=p8 lab=vbpc2}
C {opin.sym} -1400 800 0 0 {name=p9 lab=vbnc2}
C {opin.sym} -1400 900 0 0 {name=p10 lab=vbn2}
C {iopin.sym} -1400 1000 0 0 {name=p11 lab=vdd}
C {iopin.sym} -1400 1100 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=rate_b}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=rate}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {MI1P: rate inverter, minimum size, static} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=rate_b}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=rate}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MI2P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l9 lab=rate_buf}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=rate_b}
C {lab_pin.sym} 220 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -400 0 1 {name=l12 lab=vdd}
T {MI2P: second inverter restores a full-rail gate level for the switches} 240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MI2N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l13 lab=rate_buf}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=rate_b}
C {lab_pin.sym} 220 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MN0 W=1 L=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l17 lab=iref}
C {lab_pin.sym} -20 -700 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 20 -670 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -700 0 1 {name=l20 lab=vss}
T {MN0: iref diode: 16 units of W 1 L 4 (mult 16), 0.31 uA each, the unit of every sink} 40 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP_vbp1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l81 lab=vbp1}
C {lab_pin.sym} -20 300 0 0 {name=l82 lab=vbp1}
C {lab_pin.sym} 20 270 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l84 lab=vdd}
T {MP_vbp1: vbp1 reference: pfet W 1 L 2, diode at 2.5 uA fast; the unit of ota1's tail and loads, L 2 for gm/Id 4 at ss_hot} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MS_vbp1_0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l85 lab=vbp1}
C {lab_pin.sym} 280 300 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 320 330 0 1 {name=l87 lab=vbp1_u0}
C {lab_pin.sym} 320 300 0 1 {name=l88 lab=vss}
T {MS_vbp1_0: series switch, unit 0 always on to keep the four units equal} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN_vbp1_0 W=1 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l89 lab=vbp1_u0}
C {lab_pin.sym} 480 300 0 0 {name=l90 lab=iref}
C {lab_pin.sym} 520 330 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l92 lab=vss}
T {MN_vbp1_0: sink unit 0: 2 x W 1 L 4 (mult 2), 0.625 uA} 540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MS_vbp1_s W=0.5 L=0.15 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l97 lab=vbp1}
C {lab_pin.sym} 880 300 0 0 {name=l98 lab=rate_buf}
C {lab_pin.sym} 920 330 0 1 {name=l99 lab=vbp1_us}
C {lab_pin.sym} 920 300 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MN_vbp1_s W=1 L=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l101 lab=vbp1_us}
C {lab_pin.sym} 1080 300 0 0 {name=l102 lab=iref}
C {lab_pin.sym} 1120 330 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l104 lab=vss}
T {MS_vbp1_s: units 1 to 3 of the series switch (mult 3), closed by rate_buf in fast mode} 940 240 0 0 0.2 0.2 {}
T {MN_vbp1_s: sink units 1 to 3: 6 x W 1 L 4 (mult 6), 3 x 0.625 uA; the three equal switched units stand as one} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP_vbpc1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l133 lab=vbpc1}
C {lab_pin.sym} -20 500 0 0 {name=l134 lab=vbpc1}
C {lab_pin.sym} 20 470 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l136 lab=vdd}
T {MP_vbpc1: vbpc1 reference: pfet W 1 L 4, diode at 2.5 uA fast; 1.46 to 1.58 V below vdd puts 0.42 to 0.5 V across ota1's loads} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MS_vbpc1_0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l137 lab=vbpc1}
C {lab_pin.sym} 280 500 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 320 530 0 1 {name=l139 lab=vbpc1_u0}
C {lab_pin.sym} 320 500 0 1 {name=l140 lab=vss}
T {MS_vbpc1_0: series switch, unit 0 always on to keep the four units equal} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MN_vbpc1_0 W=1 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l141 lab=vbpc1_u0}
C {lab_pin.sym} 480 500 0 0 {name=l142 lab=iref}
C {lab_pin.sym} 520 530 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l144 lab=vss}
T {MN_vbpc1_0: sink unit 0: 2 x W 1 L 4 (mult 2), 0.625 uA} 540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MS_vbpc1_s W=0.5 L=0.15 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l149 lab=vbpc1}
C {lab_pin.sym} 880 500 0 0 {name=l150 lab=rate_buf}
C {lab_pin.sym} 920 530 0 1 {name=l151 lab=vbpc1_us}
C {lab_pin.sym} 920 500 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MN_vbpc1_s W=1 L=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l153 lab=vbpc1_us}
C {lab_pin.sym} 1080 500 0 0 {name=l154 lab=iref}
C {lab_pin.sym} 1120 530 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1120 500 0 1 {name=l156 lab=vss}
T {MS_vbpc1_s: units 1 to 3 of the series switch (mult 3), closed by rate_buf in fast mode} 940 440 0 0 0.2 0.2 {}
T {MN_vbpc1_s: sink units 1 to 3: 6 x W 1 L 4 (mult 6), 3 x 0.625 uA; the three equal switched units stand as one} 1140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP_vbp2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l185 lab=vbp2}
C {lab_pin.sym} -20 700 0 0 {name=l186 lab=vbp2}
C {lab_pin.sym} 20 670 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l188 lab=vdd}
T {MP_vbp2: vbp2 reference: pfet W 2 L 1, diode at 1.25 uA fast} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MS_vbp2_0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l189 lab=vbp2}
C {lab_pin.sym} 280 700 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 320 730 0 1 {name=l191 lab=vbp2_u0}
C {lab_pin.sym} 320 700 0 1 {name=l192 lab=vss}
T {MS_vbp2_0: series switch, unit 0 always on to keep the four units equal} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MN_vbp2_0 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l193 lab=vbp2_u0}
C {lab_pin.sym} 480 700 0 0 {name=l194 lab=iref}
C {lab_pin.sym} 520 730 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 520 700 0 1 {name=l196 lab=vss}
T {MN_vbp2_0: sink unit 0: 1 x W 1 L 4 (mult 1), 0.3125 uA} 540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MS_vbp2_s W=0.5 L=0.15 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l197 lab=vbp2}
C {lab_pin.sym} 880 700 0 0 {name=l198 lab=rate_buf}
C {lab_pin.sym} 920 730 0 1 {name=l199 lab=vbp2_us}
C {lab_pin.sym} 920 700 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MN_vbp2_s W=1 L=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l201 lab=vbp2_us}
C {lab_pin.sym} 1080 700 0 0 {name=l202 lab=iref}
C {lab_pin.sym} 1120 730 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1120 700 0 1 {name=l204 lab=vss}
T {MS_vbp2_s: units 1 to 3 of the series switch (mult 3), closed by rate_buf in fast mode} 940 640 0 0 0.2 0.2 {}
T {MN_vbp2_s: sink units 1 to 3: 3 x W 1 L 4 (mult 3), 3 x 0.3125 uA; the three equal switched units stand as one} 1140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP_vbpc2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l221 lab=vbpc2}
C {lab_pin.sym} -20 900 0 0 {name=l222 lab=vbpc2}
C {lab_pin.sym} 20 870 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l224 lab=vdd}
T {MP_vbpc2: vbpc2 reference: pfet W 2 L 4, diode at 1.25 uA fast} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MS_vbpc2_0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l225 lab=vbpc2}
C {lab_pin.sym} 280 900 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 320 930 0 1 {name=l227 lab=vbpc2_u0}
C {lab_pin.sym} 320 900 0 1 {name=l228 lab=vss}
T {MS_vbpc2_0: series switch, unit 0 always on to keep the four units equal} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MN_vbpc2_0 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l229 lab=vbpc2_u0}
C {lab_pin.sym} 480 900 0 0 {name=l230 lab=iref}
C {lab_pin.sym} 520 930 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l232 lab=vss}
T {MN_vbpc2_0: sink unit 0: 1 x W 1 L 4 (mult 1), 0.3125 uA} 540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MS_vbpc2_s W=0.5 L=0.15 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l233 lab=vbpc2}
C {lab_pin.sym} 880 900 0 0 {name=l234 lab=rate_buf}
C {lab_pin.sym} 920 930 0 1 {name=l235 lab=vbpc2_us}
C {lab_pin.sym} 920 900 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=MN_vbpc2_s W=1 L=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l237 lab=vbpc2_us}
C {lab_pin.sym} 1080 900 0 0 {name=l238 lab=iref}
C {lab_pin.sym} 1120 930 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1120 900 0 1 {name=l240 lab=vss}
T {MS_vbpc2_s: units 1 to 3 of the series switch (mult 3), closed by rate_buf in fast mode} 940 840 0 0 0.2 0.2 {}
T {MN_vbpc2_s: sink units 1 to 3: 3 x W 1 L 4 (mult 3), 3 x 0.3125 uA; the three equal switched units stand as one} 1140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MP_vbn1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l257 lab=vbn1}
C {lab_pin.sym} -20 1100 0 0 {name=l258 lab=vbp1}
C {lab_pin.sym} 20 1070 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l260 lab=vdd}
T {MP_vbn1: source: a vbp1 unit (pfet W 1 L 2), 2.5 uA fast} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MN_vbn1 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l261 lab=vbn1}
C {lab_pin.sym} 280 1100 0 0 {name=l262 lab=vbn1}
C {lab_pin.sym} 320 1130 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 320 1100 0 1 {name=l264 lab=vss}
T {MN_vbn1: vbn1 reference: nfet W 1 L 6, diode at 2.5 uA fast; the unit of ota1's sinks, L 6 for low gm} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MP_vbnc1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l265 lab=vbnc1}
C {lab_pin.sym} -20 1300 0 0 {name=l266 lab=vbp1}
C {lab_pin.sym} 20 1270 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l268 lab=vdd}
T {MP_vbnc1: source: a vbp1 unit (pfet W 1 L 2), 2.5 uA fast} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MN_vbnc1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l269 lab=vbnc1}
C {lab_pin.sym} 280 1300 0 0 {name=l270 lab=vbnc1}
C {lab_pin.sym} 320 1330 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=l272 lab=vss}
T {MN_vbnc1: vbnc1 reference: nfet W 1 L 8, diode at 2.5 uA fast; puts ota1's cascode sources at 0.37 to 0.41 V} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MP_vbn2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l273 lab=vbn2}
C {lab_pin.sym} -20 1500 0 0 {name=l274 lab=vbp2}
C {lab_pin.sym} 20 1470 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l276 lab=vdd}
T {MP_vbn2: source: reference pfet W 2 L 1 on vbp2, 1.25 uA fast} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MN_vbn2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l277 lab=vbn2}
C {lab_pin.sym} 280 1500 0 0 {name=l278 lab=vbn2}
C {lab_pin.sym} 320 1530 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 320 1500 0 1 {name=l280 lab=vss}
T {MN_vbn2: vbn2 reference: nfet W 1 L 1, diode at 1.25 uA fast} 340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MP_vbnc2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l281 lab=vbnc2}
C {lab_pin.sym} -20 1700 0 0 {name=l282 lab=vbp2}
C {lab_pin.sym} 20 1670 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 20 1700 0 1 {name=l284 lab=vdd}
T {MP_vbnc2: source: reference pfet W 2 L 1 on vbp2, 1.25 uA fast} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=MN_vbnc2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=l285 lab=vbnc2}
C {lab_pin.sym} 280 1700 0 0 {name=l286 lab=vbnc2}
C {lab_pin.sym} 320 1730 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 320 1700 0 1 {name=l288 lab=vss}
T {MN_vbnc2: vbnc2 reference: nfet W 1 L 4, diode at 1.25 uA fast} 340 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 300 0 0 {name=C_vbp1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 270 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 3000 330 0 1 {name=l290 lab=vbp1}
T {C_vbp1: 0.5 pF decoupling to vdd} 3040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 300 0 0 {name=C_vbpc1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 270 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 3200 330 0 1 {name=l292 lab=vbpc1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 300 0 0 {name=C_vbp2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 270 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 3400 330 0 1 {name=l294 lab=vbp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 300 0 0 {name=C_vbpc2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 270 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 3600 330 0 1 {name=l296 lab=vbpc2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 300 0 0 {name=C_vbn1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 3800 270 0 1 {name=l297 lab=vbn1}
C {lab_pin.sym} 3800 330 0 1 {name=l298 lab=vss}
T {C_vbn1: 0.5 pF decoupling to vss} 3840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 300 0 0 {name=C_vbnc1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 270 0 1 {name=l299 lab=vbnc1}
C {lab_pin.sym} 4000 330 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 300 0 0 {name=C_vbn2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 270 0 1 {name=l301 lab=vbn2}
C {lab_pin.sym} 4200 330 0 1 {name=l302 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 300 0 0 {name=C_vbnc2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 270 0 1 {name=l303 lab=vbnc2}
C {lab_pin.sym} 4400 330 0 1 {name=l304 lab=vss}
