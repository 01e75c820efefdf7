ota1_branches: ota1 branch currents through the integrator-1 step
.include int1_step.inc

.control
* use one thread and named columns
set num_threads=1
set wr_singlescale
set wr_vecnames
* Device names exist only in the schematic netlist; on an extracted one wrdata finds no such vector
* and writes nothing.
* list the tail units
set units = ( @m.xdut.xota.xmt1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmt2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmt3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmt4.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmt5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmt6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmt7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmt8.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmt9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmt10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmt11.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmt12.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmt13.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmt14.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmt15.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmt16.msky130_fd_pr__pfet_01v8[id] )
* list the input units
set units = ( $units @m.xdut.xota.xmap1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xmap2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xmap3.msky130_fd_pr__pfet_01v8_lvt[id] )
set units = ( $units @m.xdut.xota.xman1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xman2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xman3.msky130_fd_pr__pfet_01v8_lvt[id] )
* list the direct units
set units = ( $units @m.xdut.xota.xmbp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xota.xmbn.msky130_fd_pr__pfet_01v8_lvt[id] )
* list the diodes
set units = ( $units @m.xdut.xota.xmdp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xota.xmdn.msky130_fd_pr__nfet_01v8_lvt[id] )
* list the recycling mirrors
set units = ( $units @m.xdut.xota.xmmp1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xota.xmmp2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xota.xmmp3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xota.xmmp4.msky130_fd_pr__nfet_01v8_lvt[id] )
set units = ( $units @m.xdut.xota.xmmn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xota.xmmn2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xota.xmmn3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xota.xmmn4.msky130_fd_pr__nfet_01v8_lvt[id] )
* list the folding sinks
set units = ( $units @m.xdut.xota.xmfp1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xmfp2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xmfp3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xmfp4.msky130_fd_pr__nfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmfp5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xmfp6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xmfp7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xmfp8.msky130_fd_pr__nfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmfn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xmfn2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xmfn3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xmfn4.msky130_fd_pr__nfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmfn5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xmfn6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xmfn7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xota.xmfn8.msky130_fd_pr__nfet_01v8[id] )
* list the n cascodes
set units = ( $units @m.xdut.xota.xmcp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xota.xmcn.msky130_fd_pr__nfet_01v8_lvt[id] )
* list the p cascodes
set units = ( $units @m.xdut.xota.xmqp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmqn.msky130_fd_pr__pfet_01v8[id] )
* list the fixed loads
set units = ( $units @m.xdut.xota.xmlp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp4.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmlp5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp8.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmlp9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp11.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp12.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmlp13.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp14.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp15.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp16.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmlp17.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp18.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp19.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmlp20.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmln1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln4.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmln5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln8.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmln9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln11.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln12.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmln13.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln14.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln15.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln16.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmln17.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln18.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln19.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmln20.msky130_fd_pr__pfet_01v8[id] )
* list the CMFB-controlled loads
set units = ( $units @m.xdut.xota.xmkp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkp4.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmkp5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkp6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkp7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkp8.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmkp9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkp10.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmkn1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkn2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkn3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkn4.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmkn5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkn6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkn7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkn8.msky130_fd_pr__pfet_01v8[id] )
set units = ( $units @m.xdut.xota.xmkn9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmkn10.msky130_fd_pr__pfet_01v8[id] )
* list the bias references of vbp1 and vbn1
set units = ( $units @m.xbias.xmp_vbp1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmn_vbn1.msky130_fd_pr__nfet_01v8[id] )
* save the nodes the post script reads and the listed currents
save v(x1p) v(x1n) v(xdut.sump) v(xdut.sumn) v(ph2) v(vbnc1) v(xdut.xota.fold_p) v(xdut.xota.fold_n) $units
run
* write the step record with the currents
wrdata ota1_branches.dat v(x1p) v(x1n) v(xdut.sump) v(xdut.sumn) v(ph2) v(vbnc1) v(xdut.xota.fold_p) v(xdut.xota.fold_n) $units
.endc
.end
