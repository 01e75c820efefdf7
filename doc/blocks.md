# Blocks and ports

gendualmod is built from xschem leaf cells (`xschem/`, netlisted by `make` into `build/xschem/`) and SPICE
levels above them (`spice/`). This page gives every port, the meaning of each bias line and the clock
phases, so that each block can be designed and benched on its own.

## Signals and levels

| name | level | meaning |
|---|---|---|
| vdd, vss | 1.7 to 1.9 V, 0 V | one supply for every block |
| vcm | 0.9 V | output common mode of both integrators, summer reset level, DAC zero |
| vcmi | 0.6 V | input common mode of both OTAs (top plates of the sampling capacitors in the sampling phase) |
| refp, refn | 1.4 V, 0.4 V | DAC references, refp - refn = 1 V is full scale |
| vinp, vinn | vcm +/- vin/2 | differential input, full scale +/-1 V |
| iref | 5 uA into the pin | reference current, sunk by the bias cell |
| rate | 1 = fast (4 MHz), 0 = slow (1 MHz) | static logic level |
| clk | 0 / vdd square wave | high: phase 1, low: phase 2 |
| dout | logic | v of the loop, high for v = +1 |

Differential quantities are p minus n. The OTA convention is outp - outn = A (inp - inn), so the
integrating capacitor from outp goes back to inn.

## Loop and signs

    x1[n+1] = x1[n] + u[n] - v[n] - g x2[n]      x2[n+1] = x2[n] + x1[n]
    w[n]    = u[n] + 2 x1[n] + x2[n]             v[n]    = sign(w[n])

In volts, x1_V = x1/4 (b1 = Cs1/Ci1 = 2 pF / 8 pF) and x2_V = x2/12 (b2 = Cs2/Ci2 = 0.5 pF / 1.5 pF).
The summer weighs u : x1_V : x2_V as 60 : 480 : 720 fF, which is 1 : 8 : 12.

| path | phase 1 | phase 2 | result |
|---|---|---|---|
| int1 Cs1 (each side) | bottom plate on vinp (vinn) through sw_boot, top plate on vcmi through ph1e | top plate to the summing node that feeds outp (outn); bottom plate to vcm while pv is high, then to refp or refn by dp/dn | x1 += b1 (u - v) |
| int1 Cg (each side) | bottom plate on x2p (x2n), top plate on vcmi through ph1e | bottom plate to vcm, top plate to the opposite summing node (p capacitor into the node that feeds outn) | x1 -= g x2 |
| int2 Cs2 (each side) | bottom plate on x1p (x1n), top plate on vcmi through ph1e | bottom plate to vcm, top plate to the summing node that feeds outp (outn) | x2 += b2 x1 |
| summer (each side) | bottom plates on up, x1p, x2p; top plate floats | top plate to vcm through ph2e, bottom plates to vcm | outp - outn = w / 21 |
| cmp | reset (phc low) | decides at phc rising; q = 1 when inp > inn | v = +1 when q = 1 |
| dacsel | dp = dn = pv = 0 | pv for the first 5.5 to 16.2 ns of phase 2, then dp = ph2 and q, dn = ph2 and not q, each break before make | q = 1: p side to refp, n side to refn |

## Clock phases

φ1 is clk high, so the comparator strobe follows clk falling and dout is settled well before the next clk
rising edge, where the decimator takes it.

| edge | when |
|---|---|
| ph1e falling | first, after clk falls: the sampling instant |
| phc rising (strobe) | 0 to +0.5 ns after ph1e falling |
| ph1 falling | 1 to 2 ns after ph1e falling |
| ph2, ph2e rising | 3 to 8 ns after ph1 falling (at least 2 ns at ff_cold) |
| phc falling | while ph2e is high, after q has settled |
| ph2e falling | after clk rises |
| ph2 falling | 1 to 2 ns after ph2e falling |
| ph1, ph1e rising | 3 to 8 ns after ph2 falling |
| chop, chopb swap | 0.6 to 1.4 ns after ph2 falling, every period (fs/2): after ph2e has fallen and before ph1 rises, while ota1's summing nodes are at rest |

No phc edge lies between ph2e falling and the strobe. The *b nets are the complements, switching with
their phase.

## Bias lines

The bias cell makes, for each OTA, four gate voltages. Each is the gate voltage of the reference device
named below, diode-connected with its source on its rail and carrying the set's unit current. An OTA
mirrors them with k repeated copies (mult = k) of the reference device to carry k unit currents. A single
wide finger does not: a pfet of W = 20 in one finger carries only 61 % of ten W = 2 units (bias_check
notes in doc/design-notes.md). Every unit current drops by 4 when rate is low (the
bias_check runs at tt, ss_cold and ff_hot give ratios of 3.83 to 3.98; vbpc1 at ss_cold is 4.3 % low).

| line | reference device | set 1 (ota1): unit current fast / slow | set 2 (ota2) |
|---|---|---|---|
| vbn1 / vbn2 | nfet_01v8 W = 1 L = 6 / W = 1 L = 1, source on vss | 2.5 / 0.625 uA | 1.25 / 0.3125 uA |
| vbp1 / vbp2 | pfet_01v8 W = 1 L = 2 / W = 2 L = 1, source on vdd | 2.5 / 0.625 uA | 1.25 / 0.3125 uA |
| vbnc1 / vbnc2 | nfet_01v8 W = 1 L = 8 / W = 1 L = 4, source on vss | 2.5 / 0.625 uA | 1.25 / 0.3125 uA |
| vbpc1 / vbpc2 | pfet_01v8 W = 1 L = 4 / W = 2 L = 4, source on vdd | 2.5 / 0.625 uA | 1.25 / 0.3125 uA |

Set 1's references are long and narrow, so that OTA1's sinks and loads run at high overdrive and add
little white noise (doc/design-notes.md, OTA1 for noise).

The L = 4 references sit only 86 mV (1.25 uA) to 126 mV (2.5 uA) above the L = 1 ones at tt, less than
one overdrive at these weak-inversion currents, so n cascodes on vbnc are lvt devices at low current
density, which leaves the sinks about 0.2 V of drain voltage.

## Ports

| cell | level | ports, in order |
|---|---|---|
| ota1 | leaf | inp inn outp outn vcm ph1 ph1b ph2 ph2b chop chopb vbp vbpc vbnc vbn vdd vss |
| ota2 | leaf | inp inn outp outn vcm ph1 ph1b ph2 ph2b vbp vbpc vbnc vbn vdd vss |
| cmp | leaf | inp inn phc q qb vdd vss |
| clkgen | leaf | clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc chop chopb vdd vss |
| dacsel | leaf | q qb ph2 dp dpb dn dnb pv pvb vdd vss |
| bias | leaf | iref rate vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vdd vss |
| sw_boot | leaf | a b ph ph_b vdd vss |
| sw_* | leaf | a b g gb vdd vss (g high closes the switch) |
| int1 | SPICE | vinp vinn refp refn x2p x2n vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb chop chopb dp dpb dn dnb pv pvb vbp vbpc vbnc vbn outp outn vdd vss |
| int2 | SPICE | inp inn vcm vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vbp vbpc vbnc vbn outp outn vdd vss |
| summer | SPICE | up un x1p x1n x2p x2n ph1 ph1b ph2 ph2b ph2e ph2eb vcm outp outn vdd vss |
| gendualmod | SPICE | vinp vinn refp refn vcm vcmi clk rate iref dout vdd vss |
