loop_pm45: ideal three-pole loop with 45 degrees of phase margin
* T(s) = 1000 / ((1 + s/w1) (1 + s/w2) (1 + s Rs Cl)), f1 = 10 kHz, f2 = 8.0681228e6 Hz, Rs Cl = 1 ns.
* Margin 45.0 degrees at unity gain, 7.374 MHz.
* Broken as in the OTA benches, by a series source between the return node y and the amplifier input x,
* and measured by voltage and then current injection there. Rs and Cl load the break, so a margin read
* from the voltage injection alone comes out 1.5 to 3.3 degrees high.

* first stage: gain 100, pole at 10 kHz
G1 0 a x 0 1m
R1 a 0 100k
C1 a 0 159.15494309p

* second stage: gain 10, pole at f2
G2 0 b a 0 1m
R2 b 0 10k
C2 b 0 1.9726391p

* return path through Rs into the input load Cl
Efb e 0 b 0 -1
Rs e y 1k
Cl x 0 1p

* injection
Vinj x y dc 0 ac 1
Iinj 0 x dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 40 100 1e9
let tv = -v(y) / v(x)
set voltage_run = $curplot

* current injection
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 100 1e9
let iy = i(vinj)
let ti = iy / (1 - iy)
let tv = {$voltage_run}.tv
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop.dat tv_re tv_im ti_re ti_im
.endc
.end
