# Design notes

Each failure met while designing, with its symptom, cause, fix and the run that showed it. Runs named
`signoff sim` are of signoff/gendualmod.toml or benches/recorded.toml at the corner given; scratch runs
were plain ngspice decks outside the repository and are named as such.

## Bias bank

**Unit currents 18 % low.** All bias lines read about 18 % under their unit current with L = 4 sinks.
The iref diode was one W = 16 device of 16 fingers, which sits 12 mV below sixteen separate W = 1
devices. The diode and every sink unit are now the same single W = 1, L = 4 device, repeated. Scratch
run at tt comparing the two diodes.

**Rate ratio 3.83 to 3.93.** L = 1 sinks move with their drain level, which changes with the rate.
L = 4 sinks give 3.87 to 3.98 (`bias_check` at tt, ss_cold, ff_hot, ss_hot, ff_cold). The remaining
error, worst on vbn2 (3.874 at tt), comes from the n lines' pfet sources seeing other drain levels at the
two rates. It is open: the contract asks for 4:1 and the lines give 4:1 within 3.2 %.

**A wide single finger does not mirror.** A pfet of W = 20 in one finger carried 61 % of ten W = 2
reference units, 85 % with ten fingers, and 99.5 % as ten repeated copies. OTA mirror devices are
therefore repeated copies of the reference device. Scratch run at tt.

## Integrator 2

**Folding nodes at 0.09 to 0.15 V.** With plain nfet cascodes on vbnc2 the four branches of ota2 carried
29 uA instead of 35 uA. The vbnc line sits only 86 mV above vbn at 1.25 uA, far less than the
overdrive the plan assumed. lvt cascodes of W = 2, L = 0.5, seven copies, put the folding nodes at
0.21 V at tt and 0.19 V at ss_cold. Scratch runs at tt and ss, -40 C.

**False operating point in ota2_ac at ss_hot.** The CMFB node came out at -0.48 V in fast mode and
-40 V in slow mode, and the deck printed a phase margin of 215 degrees, which would have passed the row.
Gmin stepping had locked onto a wrong solution of the bench's DC common-mode servo. The deck now sets a
`.nodeset` near the design levels and prints pm_deg only when the output common mode is within 50 mV of
vcm, the gain is above 20 dB and the phase lag lies between 0 and 180 degrees (`signoff sim ... ota2_ac
--corner ss_hot`).

**int2 output common mode 12 to 16 mV above vcm.** The switched-capacitor CMFB holds its node at vbn plus
the common-mode error, but the node needs a level other than vbn (0.69 V at tt, fast). Within the 50 mV of
the start-up row, so left as it is (`int2_check` at tt, ss_cold, ff_hot).

## Integrator 1

**Outputs railed at ss_cold.** With the p cascode at the reference density the loads kept only 45 mV of
drain voltage and the outputs went to the rail. vbp - vbpc is only 0.12 to 0.21 V. The p cascode now runs
at a quarter of the reference density (W = 168). Scratch operating-point runs at each corner.

**Input units in triode at ff_hot.** Their drain-source voltage was 0.10 V because the regular-threshold
recycling diode sat at 0.66 to 0.73 V. The diode and its mirror are lvt. Same scratch runs.

**n cascode without headroom in slow mode.** vbnc1 - vbn1 is only 45 to 60 mV at 0.625 uA. The n cascode
is lvt, which leaves 0.19 to 0.3 V across the sinks. Same scratch runs.

**Output common mode 50 to 80 mV low.** Channel-length modulation of the loads at their low drain voltage
cut each unit to about 1.75 uA. The loads are 30 units, 10 of them under the CMFB. Same scratch runs.

**False operating point in ota1_ac at ss_cold.** The level-shifted DC feedback tried first has a second,
latched solution with the outputs at vdd and the input pair off. The summing nodes are now tied to vcmi
through 1 GH and the CMFB node is held at the level the switched CMFB settles to (`signoff sim ...
ota1_ac --corner ss_cold`).

**Slew current read as 127 uA.** The first measure took the peak output current, which the phase-2 kick
dominates. The slew current is now the median over the interval where the summing nodes differ by more
than 0.2 V (`ota1_step` at tt).

**Folding branch nearly off at the phase-2 kick.** In steady slew the fixed folding sink keeps the
branch on, but for about 2 ns after phase 2 rises it falls to 0.71 uA (fast) and 0.002 uA (slow) at tt,
as the tail node discharges through the input units (`ota1_step` at tt). Settling still meets both rows.
Open.

## Comparator, clocks and summer

**Comparator remembered its last decision.** With +/-1 mV alternating, every strobe decided q = 1. A NAND
input's capacitance depends on the state held at its other input, so the NAND SR latch loaded the two
StrongARM outputs unequally and favoured the previous decision. Equal inverters on both outputs now drive
a NOR SR latch; decisions are right and take 0.90 ns (scratch `cmp_decision` run at tt).

**Comparator offset unresolved at the default tolerance.** In the nominal offset ramp q rose at -0.98 mV,
fell back between +0.2 and +1.0 mV and rose again at +1.37 mV. reltol = 1e-3 resolves only about 1 mV at
0.9 V. cmp_offset and cmp_decision run with reltol = 1e-5, and the nominal offset reads 0.002 mV
(`signoff sim ... cmp_offset --corner tt --samples 0`).

**Comparator latch started metastable.** `.ic` on an inner net had no effect and q started at 0.84 V
beside qb, so the first strobe decided at random; the first whole-modulator run showed dout at 0.81 V at
the first clk edge. The node must be named as it is at the top, so the benches set `.ic v(dout)=0`.

**Non-overlap gap 1.83 ns.** The first delay chains, at L = 0.5 um, gave a 1.83 ns gap and 0.79 ns from
early to main phase at tt. Chains of L = 0.744, 1.1 and 0.85 um give 4.6 ns and 1.4 ns at tt, and 1.005
to 1.988 ns early-to-main from ff_cold to ss_hot (`clkgen_timing` at each corner). The margin to the 1 to
2 ns window is thin at both ends.

**A delayed ph2e glitches phc.** phc = NOR(ph1e, delayed ph2e) pulses in the gap, because the delayed ph2e
falls before ph1e rises, which breaks the rule that no phc edge lies between ph2e falling and the strobe.
phc is AND(not ph1e, not z), where z is an SR latch set late in phase 2 and cleared with phase 1.

## Whole modulator

**dout flipped at the start of phase 1.** In the conv runs at tt, 3 to 20 of the 200 counted cycles had a
dout change about 131 ns after clk fell, which is 5.5 ns after clk rose, and 23 to 83 in the mismatch
samples; none at ss_cold. The conversion error hid it, because the DAC uses q only in phase 2 and the
real strobe decided again, but a decimator taking dout on clk rising is exposed to it, and dout must hold
from one strobe to the next. The conv bench now prints dout_delay_min_ns and dout_delay_max_ns, the
earliest and latest dout change after clk falls, which showed the fault (`signoff sim ... conv --corner
tt --at vin=0.5`). A run saving the inner nodes showed phc pulsing to 1.6 V for 0.5 ns before ph1e rose,
and the comparator deciding on its equalised inputs. The strobe latch z had dropped from 1.8 V to 0.07 V
in one 0.44 ns solver step while neither its clear input nor its partner node allowed it: with the
trapezoidal rule and steps of up to 5 ns (or 1 ns) the solver let the bistable latch jump state. The same
full-length deck of one mismatch sample gave 27 late changes with the trapezoidal rule at a 5 ns cap, 16
at a 1 ns cap, 1 with damped trapezoidal steps (xmu = 0.4), and none with Gear integration, trtol = 1 or
trtol = 3 (scratch copies of the conv deck at tt, one core each). The whole-modulator benches now use
Gear integration, and the rows dout_window and dout_window_mismatch hold dout's latest change to 10 ns
after clk falls (1.87 ns at worst, ss_cold, in the signoff run). The strobe latch is also cleared by ph1e
itself instead of a1 since then: with a1, e1n had to fall before zb rose, a margin of one gate, and with
ph1e the order is fixed by the logic. That change alone did not remove the flips (conv at tt with its
mismatch samples, trapezoidal rule), which is how the solver was found to be the cause.

**Simulation slower than its budget.** The first conv run took 1.55 s per clock cycle at tt, against the
0.5 s budget, and 11 minutes for the three inputs. The deck's 1 ns step capped the solver at 250 points a
cycle. A 5 ns cap with KLU gave 0.69 s per cycle (155 s for 224 cycles on one core), and Gear
integration, which the latches need, raises it to 1.23 s per cycle (276 s, scratch copy of the conv deck
at tt on one core). The whole signoff run takes 24 minutes on 8 cores. Open: a leaner clock generator
(110 transistors) and bias bank (72) are the next places to look.
