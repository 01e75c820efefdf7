* gendualmod top level
.include int1.spice
.include int2.spice
.include summer.spice

.subckt gendualmod vinp vinn refp refn vcm vcmi clk rate iref dout vdd vss

* clocks and bias
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc chop chopb vdd vss clkgen
xbias iref rate vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vdd vss bias

* loop filter
xint1 vinp vinn refp refn x2p x2n vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb chop chopb dp dpb
+ dn dnb pv pvb vbp1 vbpc1 vbnc1 vbn1 x1p x1n vdd vss int1
xint2 x1p x1n vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbp2 vbpc2 vbnc2 vbn2 x2p x2n vdd vss int2

* passive input feed-forward sum and quantiser
xsum vinp vinn x1p x1n x2p x2n ph1 ph1b ph2 ph2b ph2e ph2eb vcm sump sumn vdd vss summer
xcmp sump sumn phc dout qb vdd vss cmp
xdac dout qb ph2 dp dpb dn dnb pv pvb vdd vss dacsel

* estimated wire loads: state nets cross the block, phases run to every switch
Ccw_x1p x1p vss 20f
Ccw_x1n x1n vss 20f
Ccw_x2p x2p vss 20f
Ccw_x2n x2n vss 20f
Ccw_sump sump vss 5f
Ccw_sumn sumn vss 5f
Ccw_q dout vss 10f
Ccw_qb qb vss 10f
Ccw_dp dp vss 10f
Ccw_dpb dpb vss 10f
Ccw_dn dn vss 10f
Ccw_dnb dnb vss 10f
Ccw_pv pv vss 10f
Ccw_pvb pvb vss 10f
Ccw_ph1 ph1 vss 30f
Ccw_ph1b ph1b vss 30f
Ccw_ph1e ph1e vss 30f
Ccw_ph1eb ph1eb vss 30f
Ccw_ph2 ph2 vss 30f
Ccw_ph2b ph2b vss 30f
Ccw_ph2e ph2e vss 30f
Ccw_ph2eb ph2eb vss 30f
Ccw_phc phc vss 10f
Ccw_chop chop vss 20f
Ccw_chopb chopb vss 20f
Ccw_vbp1 vbp1 vss 10f
Ccw_vbpc1 vbpc1 vss 10f
Ccw_vbnc1 vbnc1 vss 10f
Ccw_vbn1 vbn1 vss 10f
Ccw_vbp2 vbp2 vss 10f
Ccw_vbpc2 vbpc2 vss 10f
Ccw_vbnc2 vbnc2 vss 10f
Ccw_vbn2 vbn2 vss 10f
.ends gendualmod
