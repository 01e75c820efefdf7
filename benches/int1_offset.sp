int1_offset: integrator-1 input-referred offset with the chopper running and held
.include int1_step.inc
.csparam vdd_level = {vdd}

.control
* use one thread and named columns
set num_threads=1
set wr_singlescale
set wr_vecnames

* put the input and both references on vcm, so only the OTA's offset moves x1
alter vinp dc = 0.9
alter vinn dc = 0.9
alter vrefp dc = 0.9
alter vrefn dc = 0.9
save v(x1p) v(x1n) v(ph1e) v(chop)

* integrate 12 fast cycles with the chopper running
tran 1n 3u
let x1 = v(x1p) - v(x1n)
wrdata int1_offset_running.dat x1 v(ph1e) v(chop)

* hold the chopper in one state and integrate again on the same mismatch draw
alter @vchop[pulse] = [ $&vdd_level $&vdd_level 9n 1n 1n 249n 500n ]
alter @vchopb[pulse] = [ 0 0 9n 1n 1n 249n 500n ]
tran 1n 3u
let x1 = v(x1p) - v(x1n)
wrdata int1_offset_held.dat x1 v(ph1e) v(chop)
.endc
.end
