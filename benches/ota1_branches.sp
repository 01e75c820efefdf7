ota1_branches: ota1 branch currents through the integrator-1 step
.include int1_step.inc

.control
* use one thread and named columns
set num_threads=1
set wr_singlescale
set wr_vecnames
* Device names exist only in the schematic netlist; on an extracted one wrdata finds no such vector
* and writes nothing. Each mirror is one device with mult, so each current is a whole branch.
* list the tail, the input pair and the folding sinks
set units = ( @m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmpp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xmpn.msky130_fd_pr__pfet_01v8_lvt[id] )
set units = ( $units @m.xdut.xota.xmfp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xmfn.msky130_fd_pr__nfet_01v8[id] )
* list the n and p cascodes
set units = ( $units @m.xdut.xota.xmcp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xota.xmcn.msky130_fd_pr__nfet_01v8_lvt[id] )
set units = ( $units @m.xdut.xota.xmqp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmqn.msky130_fd_pr__pfet_01v8[id] )
* list the fixed and CMFB-controlled loads
set units = ( $units @m.xdut.xota.xmlp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmkp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkn.msky130_fd_pr__pfet_01v8[id] )
* list the bias references of vbp1 and vbn1
set units = ( $units @m.xbias.xmp_vbp1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmn_vbn1.msky130_fd_pr__nfet_01v8[id] )
* save the nodes the post script reads and the listed currents
save v(x1p) v(x1n) v(xdut.sump) v(xdut.sumn) v(ph2) v(vbnc1) v(xdut.xota.casp) v(xdut.xota.casn) $units
run
* write the step record with the currents
wrdata ota1_branches.dat v(x1p) v(x1n) v(xdut.sump) v(xdut.sumn) v(ph2) v(vbnc1) v(xdut.xota.casp) v(xdut.xota.casn) $units
.endc
.end
