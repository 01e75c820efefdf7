* integrator 1

.include int1_net.spice

.subckt int1 vinp vinn refp refn x2p x2n vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb chop chopb dp dpb
+ dn dnb pv pvb vbp vbpc vbnc vbn outp outn vdd vss

* switched-capacitor network: Cs1, Ci1, Cg, their switches and wire loads
xnet vinp vinn refp refn x2p x2n vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb dp dpb dn dnb pv pvb
+ sump sumn outp outn vdd vss int1_net

xota sump sumn outp outn vcm ph1 ph1b ph2 ph2b chop chopb vbp vbpc vbnc vbn vdd vss ota1
.ends int1
