ota1_step_fs: integrator-1 settling for the largest step, u = -1 V (full scale), v = +1
* The step of x1 is b1 (u - v), 0.25 (u - v) V. Within full scale (|u| <= 1 V) it is largest when u is
* at full scale and v has the other sign: -0.5 V. The ideal loop makes steps of -0.45 V at u = -0.8 V
* and -0.4975 V at u = -0.99 V, the largest input at which its 200-cycle mean stays within 0.02.
* The circuit, loads and phases are those of ota1_step (int1_step.inc); only the input and the
* decisions differ, set below before the run.
.include int1_step.inc
.csparam vdd_level = {vdd}
.csparam per_level = {per}

.control
* use one thread and named columns
set num_threads=1
set wr_singlescale
set wr_vecnames

* put the input at full scale, u = -1 V: vinp at vcm - 0.5 V, vinn at vcm + 0.5 V
alter vinp dc = 0.4
alter vinn dc = 1.4
* decide v = -1 in cycles 1 to 6, where u - v = 0 leaves x1 at 0, and v = +1 in cycle 7, the measured
* step; q changes in phase 1, as from the comparator. The PWL keeps the include's eight points.
let qup = 6*per_level + 20n
let qup2 = 6*per_level + 21n
let qdown = 7*per_level + 20n
let qdown2 = 7*per_level + 21n
let qend = 7*per_level + 22n
let qend2 = 7*per_level + 23n
let qend3 = 7*per_level + 24n
alter @vq[pwl] = [ 0 0 $&qup 0 $&qup2 $&vdd_level $&qdown $&vdd_level $&qdown2 0 $&qend 0 $&qend2 0 $&qend3 0 ]
alter @vqb[pwl] = [ 0 $&vdd_level $&qup $&vdd_level $&qup2 0 $&qdown 0 $&qdown2 $&vdd_level $&qend $&vdd_level $&qend2 $&vdd_level $&qend3 $&vdd_level ]

* save the nodes the post script reads, as ota1_step does
save v(x1p) v(x1n) v(xdut.sump) v(xdut.sumn) v(ph2) v(vbnc1) v(xdut.xota.casp) v(xdut.xota.casn)
run
* write the step record
wrdata ota1_step.dat v(x1p) v(x1n) v(xdut.sump) v(xdut.sumn) v(ph2) v(vbnc1) v(xdut.xota.casp) v(xdut.xota.casn)
.endc
.end
