ota1_step: integrator-1 settling for u = -0.5, v = +1
.include int1_step.inc

.control
* use one thread and named columns
set num_threads=1
set wr_singlescale
set wr_vecnames
* save the nodes the post script reads
* Extracted devices are renumbered, so this deck saves node voltages alone; ota1_branches saves the
* device currents on the schematic.
save v(x1p) v(x1n) v(xdut.sump) v(xdut.sumn) v(ph2) v(vbnc1) v(xdut.xota.casp) v(xdut.xota.casn)
run
* write the step record
wrdata ota1_step.dat v(x1p) v(x1n) v(xdut.sump) v(xdut.sumn) v(ph2) v(vbnc1) v(xdut.xota.casp) v(xdut.xota.casn)
.endc
.end
