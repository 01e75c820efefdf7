* integrator 2

.include int2_net.spice

.subckt int2 inp inn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbp vbpc vbnc vbn outp outn vdd vss

* switched-capacitor network: Cs2, Ci2, their switches and wire loads
xnet inp inn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b sump sumn outp outn vdd vss int2_net

xota sump sumn outp outn vcm ph1 ph1b ph2 ph2b vbp vbpc vbnc vbn vdd vss ota2
.ends int2
