ron: on-resistance of every switch type over its signal range

* drive the supply
Vsup vdd 0 {vdd}
* close every switch at 10 ns
Vph ph_s 0 pulse(0 {vdd} 10n 1n 1n 1u 2u)
Rph ph_s ph 50
Vphb phb_s 0 pulse({vdd} 0 10n 1n 1n 1u 2u)
Rphb phb_s phb 50

* load each switch with 10 uA into 2 pF
* test the input sampler at 0.4, 0.9 and 1.4 V
V1 s1 0 0.4
R1 s1 a1 1k
C1 a1 0 10p
Cb1 b1 0 2p
I1 b1 0 10u
x1 a1 b1 ph phb vdd 0 sw_boot

V2 s2 0 0.9
R2 s2 a2 1k
C2 a2 0 10p
Cb2 b2 0 2p
I2 b2 0 10u
x2 a2 b2 ph phb vdd 0 sw_boot

V3 s3 0 1.4
R3 s3 a3 1k
C3 a3 0 10p
Cb3 b3 0 2p
I3 b3 0 10u
x3 a3 b3 ph phb vdd 0 sw_boot

* test the vcmi switch at 0.6 V
V4 s4 0 0.6
R4 s4 a4 20
C4 a4 0 200p
Cb4 b4 0 2p
I4 b4 0 10u
x4 a4 b4 ph phb vdd 0 sw_tg_lvt

* test sw_sum at 0.1, 0.6 and 1.2 V, the ends of the phase-2 kick
V5 s5 0 0.1
R5 s5 a5 20
C5 a5 0 200p
Cb5 b5 0 2p
I5 b5 0 10u
x5 a5 b5 ph phb vdd 0 sw_sum

V6 s6 0 0.6
R6 s6 a6 20
C6 a6 0 200p
Cb6 b6 0 2p
I6 b6 0 10u
x6 a6 b6 ph phb vdd 0 sw_sum

V7 s7 0 1.2
R7 s7 a7 20
C7 a7 0 200p
Cb7 b7 0 2p
I7 b7 0 10u
x7 a7 b7 ph phb vdd 0 sw_sum

* test the reference switches at refn and refp
V8 s8 0 0.4
R8 s8 a8 20
C8 a8 0 200p
Cb8 b8 0 2p
I8 b8 0 10u
x8 a8 b8 ph phb vdd 0 sw_ref

V9 s9 0 1.4
R9 s9 a9 20
C9 a9 0 200p
Cb9 b9 0 2p
I9 b9 0 10u
x9 a9 b9 ph phb vdd 0 sw_ref

* test the Cg bottom-plate switch over the x2 range
V10 s10 0 0.65
R10 s10 a10 20
C10 a10 0 200p
Cb10 b10 0 2p
I10 b10 0 10u
x10 a10 b10 ph phb vdd 0 sw_tg_lvt

V11 s11 0 0.9
R11 s11 a11 20
C11 a11 0 200p
Cb11 b11 0 2p
I11 b11 0 10u
x11 a11 b11 ph phb vdd 0 sw_tg_lvt

V12 s12 0 1.15
R12 s12 a12 20
C12 a12 0 200p
Cb12 b12 0 2p
I12 b12 0 10u
x12 a12 b12 ph phb vdd 0 sw_tg_lvt

* test the summer bottom-plate switch over the state range
V13 s13 0 0.4
R13 s13 a13 20
C13 a13 0 200p
Cb13 b13 0 2p
I13 b13 0 10u
x13 a13 b13 ph phb vdd 0 sw_tg_lvt

V14 s14 0 0.9
R14 s14 a14 20
C14 a14 0 200p
Cb14 b14 0 2p
I14 b14 0 10u
x14 a14 b14 ph phb vdd 0 sw_tg_lvt

V15 s15 0 1.4
R15 s15 a15 20
C15 a15 0 200p
Cb15 b15 0 2p
I15 b15 0 10u
x15 a15 b15 ph phb vdd 0 sw_tg_lvt

* measure Ron at 200 ns, 190 ns after closing, once the bootstrap has settled
.meas tran ron_boot_0v4_ohm find par('(v(a1) - v(b1)) / 10u') at=200n
.meas tran ron_boot_0v9_ohm find par('(v(a2) - v(b2)) / 10u') at=200n
.meas tran ron_boot_1v4_ohm find par('(v(a3) - v(b3)) / 10u') at=200n
.meas tran ron_vcmi_ohm find par('(v(a4) - v(b4)) / 10u') at=200n
.meas tran ron_sum_0v1_ohm find par('(v(a5) - v(b5)) / 10u') at=200n
.meas tran ron_sum_0v6_ohm find par('(v(a6) - v(b6)) / 10u') at=200n
.meas tran ron_sum_1v2_ohm find par('(v(a7) - v(b7)) / 10u') at=200n
.meas tran ron_refn_ohm find par('(v(a8) - v(b8)) / 10u') at=200n
.meas tran ron_refp_ohm find par('(v(a9) - v(b9)) / 10u') at=200n
.meas tran ron_cg_0v65_ohm find par('(v(a10) - v(b10)) / 10u') at=200n
.meas tran ron_cg_0v9_ohm find par('(v(a11) - v(b11)) / 10u') at=200n
.meas tran ron_cg_1v15_ohm find par('(v(a12) - v(b12)) / 10u') at=200n
.meas tran ron_summer_0v4_ohm find par('(v(a13) - v(b13)) / 10u') at=200n
.meas tran ron_summer_0v9_ohm find par('(v(a14) - v(b14)) / 10u') at=200n
.meas tran ron_summer_1v4_ohm find par('(v(a15) - v(b15)) / 10u') at=200n

* run to 220 ns
.tran 0.5n 220n

.control
* run on one thread
set num_threads=1
run
.endc
.end
