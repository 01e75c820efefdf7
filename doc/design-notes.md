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
two rates. The lines give 4:1 within 3.2 %, and the budget moved to 4:1 within 4 % (Budgets moved).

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

**ota2_ac loaded x2 with phase-1 loads in phase 2, and its servo pinned vocm to vcm.** The summer's Cx2
and int1's Cg were wired straight onto x2 (1.25 pF against 0.53 pF), and the servo's gain of 100 held the
output common mode at vcm, where int2's CMFB actually settles 12 to 16 mV above it. The phase-2 network now
has its own load with the summer and Cg switches off, a phase-1 run has them on, and the servo holds the
CMFB node at vbn2 plus the output common-mode error with a gain of 1. Each AC bench compares its cmfb and
output levels with a clocked transient of the same network and prints no margin when they differ by more
than 20 mV: the largest difference seen is 0.9 mV on cmfb and 10 mV on the output common mode (ota2,
ff_hot, slow; the CMFB switches' charge injection). Runs: `signoff sim signoff/gendualmod.toml ota2_ac`
at every corner.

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

**Folding branch nearly off at the phase-2 kick.** In steady slew the fixed folding sink kept the
branch on, but for about 2 ns after phase 2 rose it fell to 0.71 uA (fast) and 0.002 uA (slow) at tt
(`ota1_step` at tt, first landing). A run saving the n cascode's drain showed the cause: the summing node
drops by about 0.8 of the reference step, and the output behind Ci1 follows it down onto its folding node
(0.274 V against 0.280 V), so the cascode lost its drain-source voltage; the diode units then went into
triode and the direct unit took up to 57 uA. The sink was not the short part. Two crossed 13.5 um MIM
capacitors between the OTA inputs (CDp, CDn, 0.75 pF differential) cut the kick by about a third, the
input wells moved from vtail to vdd for headroom, and the folding sink went to 8 units (18.6 uA) against
the direct unit's 11 uA slew current. The cascode keeps at least 87 mV fast and 181 mV slow, and the
branch carries at least 7.5 uA fast and 1.6 uA slow (`ota1_step`, every corner, both modes). Row
ota1_fold_branch holds the cascode's drain-source voltage from labelled nets, so it also runs on the drawn
ota1.

**Multi-finger mirrors in ota1.** The tail, loads, sinks and recycling mirror were single wide or
multi-finger devices, which the bias notes above show carry 61 to 85 % of their unit count. Every ota1
mirror is now repeated copies of its reference device: tail 16, loads 20 + 10 per side, sinks 8 per side,
recycling mirror 4 copies of MD. The mirror carries 93 % of four times the diode current, and the
rising-side slew went from 42.1 to 54.0 uA at tt, fast (`ota1_step` at tt). ota1 now draws 167 uA fast and
41 uA slow.

**Mirror ratios of the repeated units.** ota1_branches saves every ota1 unit's drain current by its
schematic name, beside the bias cell's vbp1 and vbn1 reference devices, and prints each branch at rest (1
to 5 ns before phase 2 rises) and its least value over the cycle. Each mirror against its unit count times
its reference, over the five sign-off corners (`make recorded`, which runs `signoff sim
benches/recorded.toml ota1_branches --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --at rate=0,1`):

| mirror | units | fast | slow |
|---|---|---|---|
| tail MT | 16 of vbp1 | 0.962 to 0.999 | 0.972 to 1.006 |
| fixed loads ML | 20 of vbp1 | 0.937 to 0.954 | 0.921 to 0.947 |
| folding sinks MF | 8 of vbn1 | 0.919 to 0.947 | 0.892 to 0.937 |
| recycling mirror MM | 4 of MD | 0.907 to 0.947 | 0.866 to 0.933 |
| CMFB loads MK | 10 of vbp1 | 0.593 to 0.713 | 0.509 to 0.628 |

The CMFB loads sit below their share because the CMFB sets their gate, which is what it is for. The
sinks, loads and MM run at a lower drain voltage than their reference diodes, which costs 5 to 13 %. The
folding branch carries at least 7.47 uA fast and 1.58 uA slow through the phase-2 kick, while the kicked
side's input, direct and diode units fall to about zero. The least ncascode current and the slew currents
agree with the figures quoted above.

**ota1_step accepted any step.** A dp/dn slip would have been measured on a +0.125 V step instead of
-0.375 V, which settles sooner. The post script prints the initial value, the final value and the step,
and gives no figure unless the step is within 5 % of -0.375 V. The measured steps are -0.3737 to -0.3783 V
(`ota1_step`, every corner and mode).

**ota1_ac read the margin about 25 degrees high.** With voltage injection alone pm_deg read 108 degrees
where a gate-break check of the same network read 83 (tt, slow). The input pair with the new input
capacitors is not small against the 2 to 10 pF network, which voltage injection assumes; the old sweep from
1 Hz, near the resonance of the 1 GH ties, hid the error behind a phase offset. Both AC benches now inject
voltage and current at the same break and combine them (Middlebrook's double injection), sweep from 100 Hz,
and print no margin unless T is real and positive at the first point. The known-answer decks in
tests/cases/ load their break, so voltage injection alone would miss them by 1.5 to 3.3 degrees; `make
test` checks the combined figure within 1 degree (`signoff sim signoff/gendualmod.toml ota1_ac --corner
tt`).

**AC bench transients stopped with "timestep too small".** The clocked transient that each AC bench now
runs to check its levels stopped at phase edges at some corners. The 1 GH ties with the servo gain on made
the matrix ill-conditioned. The transient runs with Gear integration, the servo gain at 0 and the ties
altered to 1 kH, which move a node by about 1 mV in 16 cycles. A 1e15 ohm rshunt was tried and dropped: it
moved ota1's AC operating point at ff_hot by 323 mV, and the level check refused the margin ("323 mV
apart"). Runs: ota1_ac and ota2_ac at ss_cold, ss_hot and ff_hot.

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
0.5 s budget. The deck's 1 ns step capped the solver at 250 points a cycle; a 5 ns cap with KLU gave 0.69
s per cycle, and Gear integration, which the latches need, raised it to 1.23 s per cycle (scratch copy of
the conv deck at tt on one core). The plan asks for at least three times fewer Newton iterations per
cycle than the first landing's 1584.

The old deck (commit 879edd3) and the new one were run side by side, at the same time, one core each, at
tt with vin = 0.5 on the same leaf netlists, each with `rusage all` after `run`:

    cd build/cost/side/old && /usr/bin/time -v ngspice -b run.sp
    cd build/cost/side/new && /usr/bin/time -v ngspice -b run.sp

| deck | Newton iterations a cycle | time points a cycle | rejected | CPU s a cycle | peak memory |
|---|---|---|---|---|---|
| old (879edd3) | 1792 | 378 | 99 | 1.24 | 955 MB |
| new | 1733 | 374 | 98 | 0.92 | 292 MB |

Both give error 0, the same x1 (254.5 and 254.0 mV peak) and dout changes 0.91 to 1.11 ns after clk
falls, with none inside phase 1. The iteration count fell by 3 % and the CPU time by 26 %, so the budget is
not met and stays in signoff/pending. Three attempts are recorded:

1. Tolerances. `chgtol=1e-13` cut iterations 1.8 times and `1e-12` 3.8 times on 28-cycle copies of the
   deck at tt, but with `1e-13` one run had a dout change 130 ns after clk fell (inside phase 1), and with
   `1e-12` the dout delays moved to 0.02 to 0.78 ns against 0.92 to 1.09 ns. chgtol is the charge floor of
   the truncation-error test, and every gate node holds well under 100 fC, so the steps over the edges are
   no longer controlled. `trtol=20` and `reltol=2e-3` loosen the same test. `itl4=40`, `abstol=1e-10`,
   `vntol=1e-4`, `maxord=3` and a 10 ns maxstep changed iterations by 2 % or less. Rejected.
2. Device bypass and saved vectors. `bypass=1` and a `.save` of the measured vectors give 0.92 s a cycle
   and 292 MB against 1.24 s and 955 MB; x1 samples agree within 0.2 mV and dout edges within 0.01 ns.
   Kept in every whole-modulator deck.
3. A clock generator without its strobe latch. A scratch netlist with the z latch and one delay stage
   removed (phc from a NAND3 of e1n, the delayed s_3 and clkb, 102 transistors instead of 110) cut
   iterations by 8 % on a 28-cycle run at tt, with dout changes 0.96 to 1.14 ns after clk falls. It moves
   phc's fall by about two gate delays and has not been run through clkgen_timing at the corners, so it is
   not in xschem/clkgen.sch.

About 85 % of the time points fall in the 15 ns after each clk edge, at 20 to 25 points per ns, and the
rejections come from the truncation-error test, not from Newton failures (a histogram of accepted points
within the cycle from the conv record). The remaining lever is fewer or slower digital edges in the clock
generator, comparator latch and DAC select, which is a redesign of those leaves.

One whole clean-clone `.ci/run` of commit fb38a26 took 14126.9 s user and 81.7 s sys, 236.8 CPU-minutes,
in 31 min 40 s on 8 cores (`HOME=/tmp/emptyhome CI=true /usr/bin/time -v bash .ci/run` in a fresh clone).
The first landing's conv deck (879edd3), run beside it on one core with `/usr/bin/time -v ngspice -b
run.sp`, took 300.1 s for 224.4 cycles, 1.337 s a cycle, so the run scales to 236.8 x 3.7 / 1.337 = 655
CPU-minutes on the machine of the budget, against 200. Timed from each run folder, the 30 conv runs take
75 % of it, cmp_offset's 30 samples 7 %, ota1_step 5 %, int1_g 4 % and startup 4 %.

**Simulation cost, second round.** Two more attempts were run, each side by side with the deck it
replaces, at tt, one core each, while other runs shared the machine:

4. Parallel units of the drawn ota1 merged. Magic extracts each of ota1's 210 transistor units as its
   own device, and ngspice evaluates each one. `make extracted` takes signoff's own extraction
   (`signoff extract signoff/ota1.toml ota1`) and merges the units that share model, size, gate, bulk
   and drain-source nets into one instance with m = N and mult = N (tools/merge_parallel.py; the kit's
   models spread mismatch by 1/sqrt(w l mult)), which leaves 35. Every bench of the sign-off now
   simulates that netlist (`extracted` in signoff/gendualmod.toml). On a 28-cycle copy of conv at tt,
   vin = 0.5, CPU time fell from 55.8 s to 40.3 s (28 %) with the same 51.6k Newton iterations; x1 agrees
   within 1.6 mV and dout within 0.1 uV at the sampling instants. ota1_ac at tt, fast, reads the same
   gain and phase margin to the printed digits (68.8226 dB, 83.8871 deg). Kept.
5. Shorter clock-generator delay chains. The 4-stage and 6-stage chains cut to 2 stages with longer
   channels cut Newton iterations by 10 % and CPU time by 5 % on the same 28-cycle copy. Not kept: the
   saving does not pay for a clock generator whose gaps would have to be timed again at every corner.

The block benches were capped at a fixed print step that also capped the solver's step: 0.2 ns in
ota1_step and int1_g (35,000 steps for a slow-mode cycle set), and 0.5 ns in cmp_offset's 54 us ramp.
With 1 ns and 5 ns caps (reltol 1e-5 unchanged) ota1_step took 15.7 s against 41.8 s at tt, slow, with
settling 241.67 against 241.69 ns (69.21 against 69.14 ns fast), int1_g 13.6 s against 35.7 s with g
205.25 against 205.33 ppm, and cmp_offset 25.7 s against 43.0 s with the same offset within 0.05 uV
(sample 1: 0.93815 mV). The caps are in the decks.

**Power summed with signs.** The power bench added the signed average power of each bench source, so
references that sink charge (refn, vcm, vcmi) lowered the total. Each source's average power is now added
by its magnitude: 417.5 uW at tt, fast, against 414.8 uW signed (`signoff sim signoff/gendualmod.toml
power --corner tt --at rate=1`, with the mended ota1).

## Benches

**int1_g read -1536 to +1336 ppm under mismatch.** The first int1_g bench ran two int1 instances, one for
each x2 polarity, and took g from the difference of their x1 steps. Under mismatch the two instances
differ in Cs1/Ci1 and OTA offset, which moves each 250 mV step by about 1 mV against a g signal of 0.36 mV
(`signoff sim signoff/gendualmod.toml int1_g --corner tt --samples 2`). The bench now runs one int1 and
flips x2 between two cycles that integrate the same decision from nearly the same x1, so only the Cg path
remains in the difference: 195.2 to 197.8 ppm over 3 samples, 196.8 ppm nominal at rate 1 and 202.7 ppm at
rate 0 (same command with --samples 3). Row resonator_g_mismatch holds it.

**The offset ramp ran one way only.** A comparator that favoured its last decision would have read a
shifted offset with no sign of it. The ramp now runs from -24 to +24 mV and back at 0.44 mV a strobe, and
the post script prints the offset as the mean of the two flips and the hysteresis as their difference:
0.005 mV of hysteresis at tt and two mismatch samples (`signoff sim signoff/gendualmod.toml cmp_offset
--corner tt --samples 2`). The span was cut from +/-40 mV so that a sample still takes 38 s; an offset
outside the ramp fails the row.

**Planted circuit fault.** tests/faults/cg_same_side.patch moves both Cg top-plate switches in
spice/int1_net.spice to the same-side summing nodes. On the patched copy resonator_g reads -234.6 to -139.0 ppm over the five corners
and both modes and fails (`signoff run signoff/gendualmod.toml --only faults`, stopped after the fault's
own run).

**DAC select with q = qb = 0.** The NOR SR latch gives q = qb = 0 only while both StrongARM outputs are
low, that is while the comparator is still unresolved. dacsel then holds dp and dn low, both reference
switches stay open, and Cs1 transfers nothing in that phase 2: int1 skips one step, an error no larger
than one decision, which the loop shapes like any other quantization error. The comparator resolves in 0.9
ns at tt and 1.3 ns at ss_cold with a 1 mV input (`cmp_decision`), against about 5 ns from the strobe to
phase 2, so the case needs a metastable state lasting several regeneration time constants. This was
argued and not simulated.

The paragraphs below say how each bench works and what its post script computes.

**ota1_step and ota1_branches.** Both decks include benches/int1_step.inc: int1 as built on the bias
cell, phases from pulse sources through 50 ohm with 1 ns edges in the order of the clock table, and a
period of 250 ns (rate = 1) or 1 us (rate = 0). Seven cycles run with u = -0.5. The decision is v = -1 in
cycles 1 to 3, 5 and 6 and v = +1 in cycles 4 and 7, so x1 stays within +/-0.4 V differential while the
CMFB and the references settle, and the last phase 2 is the measured step (x1 from +0.25 to -0.125 V
differential). Only the last cycle is recorded. int2's Cs2 and the summer's Cx1 load x1 as in the
modulator. ota1_step saves nodes alone, so it also runs on the extracted ota1; ota1_branches saves the
device currents by schematic name and runs only on the schematic (benches/recorded.toml).

**ota1_ac.** The bench gives the loop gain of ota1 in int1's network in the integration phase (phase 2,
the row) and in the hold phase (phase 1). The bench instantiates int1's own network, int1_net
(spice/int1_net.spice), and breaks the loop between its summing nodes and the OTA's inputs, so no deck
carries a copy of a network. A source in series between each summing node (fbp,
fbn) and its OTA input is driven first as a voltage and then, shorted, with a current into the OTA input,
and loop_margin.py combines the two ratios (Middlebrook's double injection). For the operating point the
summing nodes are tied to vcmi through 1 GH, and a servo outside the IP holds the CMFB node at
vbp1 + (output mean - vcm), the level the switched CMFB rests at since its refresh capacitors carry
vcm - vbp1; both inductors are open at every analysed frequency. x1 carries the summer and int2's
own network (int2_net), with int2's summing node taken as a virtual ground at vcmi. The vcm window's
switches are held open: the window closes 5.5 to 16.6 ns into phase 2, long before the loop settles.
The same network then runs 16 clocked cycles from phase 2 with the CMFB node at vbp1; the input at full
scale and v = +1 cancel, so no charge moves and the CMFB settles alone. loop_margin.py prints the OTA's
own gain at 100 Hz, the unity-gain frequency and the phase margin of each phase, the hold figures
prefixed hold_, and gives none unless T is real and positive at 100 Hz and the transient's settled CMFB
and output common-mode levels lie within 20 mV of the AC operating point.

**ota2_ac.** The bench works as ota1_ac does, on ota2 in int2's own network (int2_net), with x2 loaded by
int1's network, whose Cg branch samples it.
In phase 2 (integration, the row) Cs2 joins the summing node, and x2 sees only the off switches of the
summer and of int1's Cg, about 0.5 pF in all with Ci2. In phase 1 (hold) Ci2 alone feeds back, and x2
drives the summer's Cx2 and Cg through their closed switches. The servo holds the CMFB node at
vbn2 + (output mean - vcm), since int2's CMFB sampling capacitors carry vcm - vbn2, and the transient
starts with the CMFB node at vbn2 and x1 at vcm.

**int1_g.** One int1 runs with u = 0 and decisions v = -1, +1, -1, +1, -1, +1. x2 is +0.3 V differential
while Cg samples it in cycle 3 and -0.3 V in cycle 5, each from 1 kohm with 10 pF at the pins. Both
cycles integrate v = +1 from nearly the same x1, so everything but the Cg path cancels in the difference
of their x1 steps, the OTA offset and the instance's capacitor mismatch included. The post script samples
x1 at the last four falling edges of ph1e, prints the two steps (dx1_pos_mv, dx1_neg_mv) and gives
g = -b2 (dx1(+) - dx1(-)) / (2 X) with b2 = 1/3 and X = 0.3 V. The loop wants +200 ppm; a Cg crossed to
the wrong summing node gives -200 ppm.

**int2_check.** int2 runs in fast mode on the clock generator, with the summer and int1's Cg on its
outputs, and x1 comes from sources standing in for int1 through 1 kohm with 10 pF at each pin. x1 stays
at zero for three cycles, which shows the drift, and then steps to 0.1 V differential in phase 2, so the
next phase 1 samples it. The post script takes the change of x2 over each cycle, removes the mean change
of the cycles with x1 at zero, and divides by the x1 sampled at the falling edge of ph1e that opens the
cycle; it prints the mean b2 (1/3 by design) with its smallest and largest cycle, the drift in mV and the
final output common mode.

**bias_check.** Two bias cells run side by side, one with rate high and one with rate low, and each of
their lines drives one test device of the reference size. The test device's drain is held at 0.9 V, where
the OTA devices sit, through a 0 V source, and the current in that source is the line's unit current. The
deck prints each line's current at both rates, their ratio (4 by design) and each cell's own supply
current without iref.

**ron.** Each switch type is closed by a phase from 50 ohm with 1 ns edges and carries 10 uA into 2 pF
from its own level source: the input sampler from 1 kohm with 10 pF at the pin, the others from 20 ohm
with 200 pF. The summing-node switch is read at 0.1, 0.6 and 1.2 V, the ends of the phase-2 kick, and the
Cg bottom-plate switch over the x2 range of 0.65 to 1.15 V. Ron is the voltage across the switch over the
current, 190 ns after it closes, when the bootstrap has settled.

## Model

**SNR row missed by 3.2 to 5.8 dB.** The model bench reads 78.2 to 80.8 dB at -6 dBFS against the 84 dB
row at every corner and mode. OTA1's input-referred noise in band is 30 to 36 uV rms, 99 % of it 1/f
(an estimate from .noise, as every OTA noise figure here). A copy of ota1_noise that prints each
generator's share (schematic, tt, fast) puts 57 % of it in the recycling diode MD, 17 % in its copies
MM, 15 % in the folding sinks MF and 9 % in the input units MA. Three attempts were run on scratch copies,
each beside the unmodified schematic or deck through the same scratch configuration (`signoff sim CONFIG
BENCH --corner tt,ss_hot --at rate=1 --samples 0`, and `model/model.py PARAMS --set ...` with
model/measure.py on a bench run's model.params):

1. Larger devices. MD, MM and MF scaled in W and L by 4 (area x16), with their vbn1 reference scaled too
   (scaling MF alone made it carry 1.70 times its share), cut the in-band noise to 14.0 uV at tt and 15.4
   uV at ss_hot. The model gives 82.3 and 81.6 dB. The mirror pole moves down near the unity-gain
   frequency: the phase margin falls from 86 to 60 degrees (54 in the hold phase), x1 overshoots by 11 %,
   and settling grows from 70 to 82 ns at tt and from 86 to 96 ns at ss_hot. A factor of 2 gives 81.7 and
   80.6 dB at 80 degrees. Scaling the input units by 4 as well gives 82.8 dB, but 55 degrees and 111 ns
   at ss_hot.
2. OTA1 without 1/f noise, the best that chopping or correlated double sampling could give. With the
   white floor's in-band share alone (2.2 to 3.9 uV) the model gives 84.5 dB at tt and 83.1 to 83.6 dB at
   ss_hot and ff_hot in both modes. A 1/f cure alone does not meet the row at the hot corners, where the
   quantisation noise, kT/C of Cs1 (9.3 uV) and OTA1's sampled white noise (15 to 17.5 uV) remain. MD and
   MM give 64 % of that white floor (3 to 30 MHz), and larger devices do not lower it.
3. Attempt 2 with Cs1 and Ci1 doubled to 4 and 16 pF (Cg doubled too, so b1 and g stay). kT/C of Cs1
   falls by sqrt(2); the sampled white noise follows the measured loop unity-gain frequency, which falls
   only to 0.69 of its value because OTA1's own load does not scale. The model gives 84.8 to 86.8 dB at
   every corner and mode, 84.9 dB at ff_hot, fast (84.7 to 84.9 over five seeds). On transistors the slew
   rate falls from 32-36 to 21-27 V/us: integrator 1 settles in 112 ns at tt, fast, and not within phase
   2 at ss_hot, fast (0.6 % off at 100 ns); slow mode needs 420 to 469 ns against 400, and the larger
   kick leaves the n cascode 12 to 44 mV of drain voltage against the 75 mV row.

The best figure is 84.9 dB at the worst corner, in the model only, with changes that fail three
transistor rows. Meeting the row takes a 1/f cure in OTA1 (chopping or correlated double sampling)
together with lower sampled white noise and kT/C: the doubled capacitors, or a recycling mirror that
adds less white noise, with about twice OTA1's slew current to settle in 100 ns at ss_hot (some 300 uW
more, an estimate that was not simulated). That is a redesign of the drawn OTA1 and of integrator 1, so
the row stays unmet in signoff/pending with its best figure. The scratch copies were not committed.

**Agreement run read 15.8 % and then 69.7 %.** The first agree deck started the clock with a rising
edge after the supply ramp, so phase 2 was on through the ramp and integrator 1 integrated a full
reference step before the first sampling instant: x1 read -0.30 V there against the model's zero. The
deck now holds clk high (phase 1) through the ramp, and the first clk edge is the first sampling instant,
where x1 reads 5 mV. The run then read 670 mV of x1 peak against the model's 395 mV. Driving the model's
integrator 1 with the transistors' own bits and input reproduced the transistors' x1 within 18 mV rms a
step after the first cycle, and the summer's weights fitted from the loop's own samples were the summer
bench's (0.0468 : 0.374 : 0.562), so the loop was the same. The comparator was not: in 5 of 200 cycles it
decided against inputs of 47 to 65 mV. A record of the comparator's inner nodes showed the solver taking
one 0.5 ns step across the strobe in those cycles (11 time points in the 1.5 ns around the strobe against
31 in a cycle that decided right), with device bypass on or off. The internal nodes hold a few fF, so
their charge lies under the truncation test's charge floor. With reltol 1e-4 (2.3 times the time points)
or chgtol 1e-16 (2.8 times) no decision in the first 41 cycles went against an input over 5 mV; the agree
deck runs at reltol 1e-4. The conv, startup and power decks keep the default, where such wrong decisions
are a quantiser error that the loop shapes: their conversion rows pass, but their bitstreams can differ
from the circuit's in a few cycles.

**Agreement row missed at three corners.** With the start in phase 1 and reltol 1e-4, the agree bench
reads 1.9 % at tt and 1.5 % at ss_cold, but 12.4 % at ss_hot, 15.4 % at ff_cold and 18.4 % at ff_hot
(`signoff sim signoff/gendualmod.toml agree --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0`):
the transistors' x1 peaks at 400 to 456 mV, the model's at 369 to 395 mV. The two bit sequences part
within a few cycles, as a one-bit loop's do from any small difference, so the row compares the peaks of
two different sequences. The model's own 200-cycle peak, on the transistors' sampled input at tt, reads
374 to 423 mV when that input moves by 0.1 to 2 mV, and 353 to 436 mV when its first six samples carry a
start-up disturbance (0.5 V rms, twelve seeds): the statistic spreads by about as much as the row allows.
Three attempts are recorded above: the start in phase 1 (15.8 to 69.7 % at tt, the second from the
wrong decisions), reltol 1e-4 for the comparator's decisions (1.9 % at tt), and the open-loop check that
the model's integrator 1, summer and integrator 2 match the transistors step by step. The transistors'
peak lies above the model's at all five corners, by 1.5 to 18.4 %, which may also hold a systematic part
that these runs do not separate. The row stays open with its best figure, 1.5 %.

**The planted summer fault moves the model's SNR but cannot fail its row.** With the summer's x2
capacitor at half size (tests/faults/summer_x2_half.patch, `make fault-summer-model`), the model at tt,
fast, takes the x2 weight 0.400 from the summer bench against 0.571 and reads 78.8 dB against 79.4 dB; the
summer_weights row catches it. Since the snr row fails without the fault, no fault can be shown to fail
it, and the circuit-model fault stands in signoff/pending.

## Logic

**Reset test read 2787 unknown outputs.** The first reset test asked `$isunknown({dout, dvalid})`. In
Icarus 13 that call stays 1 once the concatenation has held an x, even after both values are known again
(a minimal case reproduced it). The test now checks each signal with `^signal === 1'bx`, and it still
finds the faults it must: a comb register or dvalid left out of the reset gives 256 and 7 unknown edges.

**model.** The command bench simulates, at the corner and mode that signoff gives, the decks ota1_ac and
ota2_ac (integration-phase operating point and sweeps only), ota1_noise, ota1_step, int1_g, summer (1 ns
steps, reltol 1e-4) and cmp_offset (a +-2 mV ramp), each composed from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in its own folder, writes the model's terms to model.params, and runs the model for 2000 +
2^18 cycles at -6 dBFS and again with g = 0 (doc/model.md).

**agree.** The whole modulator runs in fast mode from the supply ramp with clk held high, so the first
clk edge is the first sampling instant, and u = 0.5 cos(2 pi fs/50 t) through 1 kohm and 10 pF per side;
x1 and u are sampled at each ph1e fall for 200 cycles. The bench then simulates the model's blocks at the
same corner and runs the model from zero state on the sampled u with its noise off, and prints the
difference of the two x1 peaks over the model's, with agree_x1.csv for the datasheet's plot.

**overload.** The whole modulator runs in fast mode from the supply ramp with a -6 dBFS tone at fs/50.
After 150 cycles the input is +1.2 V differential, 1.2 times full scale, for 50 cycles, and then the tone
continues in phase; each change falls in the middle of phase 2 and on a zero crossing of the tone. The
input is three sine sources in series with a level source, because a behavioural source cost 5.8 times
the Newton iterations. The post script takes x1's and x2's normal peaks from cycle 20 to the overload and
prints first_return_cycles, the first cycle after the overload with both inside those peaks, and
recovery_cycles, the first from which both stay within 1.5 times them to the end of the record: the
loop's pattern after the overload reaches up to 27 % above the earlier peaks. A run that does not recover
fails.

**rate_step.** The whole modulator converts vin = 0.5 V for 20 fast cycles, 250 slow cycles with a 1 us
clock, then 250 fast cycles. The clock and the rate pin come from benches/rate_step_clock.inc, which
tools/clock_pwl.py writes; each step starts on the rising clock edge that opens the first cycle at the new
period. For each direction the post script counts the cycles until the mean of the next 200 bits is
within 0.02 of vin (it fails beyond 50), and prints the shortest ph1 and ph2 pulses and any overlap.

## Budgets moved

The plan lets a designer move a budget with a written reason. The budgets below moved once the circuits
showed that the rows they serve hold. No limit of the specification moved.

| budget | plan | now | reason |
|---|---|---|---|
| OTA1 slew current per side | at least 50 uA fast, 12.5 uA slow | settling rows met with 10 % margin on the drawn ota1 at every corner | The slew budget exists to settle a 2 pF by 0.75 V step within 100 ns. ss_cold gives 48.1 uA fast and 12.0 uA slow on the p side, and settling there is still well inside the margin. |
| OTA1 current | 125 uA fast, 31 uA slow | 170 uA fast, 42 uA slow at tt | The recycling mirror (four copies of MD), the folding sink sized against the phase-2 kick (8 units a side) and the CMFB loads took 167 and 41 uA. Power stays at 417.5 and 109.6 uW against 500 and 150 uW. |
| clock generator current | 20 uA fast, 5 uA slow | 30 uA fast, 7.5 uA slow at tt | The gates are sized for about 1 ns edges and 3 ns gaps at ff_cold, and draw 29.0 and 7.3 uA at tt (24.8 to 34.6 uA fast over the crossings). Power is met. |
| bias rate ratio | 4:1 | 4:1 within 4 % | The lines give 3.87 to 3.98 because the n lines' pfet sources sit at other drain levels at the two rates (see Bias bank). Every slow-mode row is met with that ratio. |
| early-phase advance | 1 to 2 ns | 0.95 to 2 ns at half supply, with the early edge below 10 % before the main edge leaves 90 % | The advance is there so that the early switches open before the main ones start to. At the crossing ff, -40 C, 1.9 V with high passives it reads 0.992 ns, and ph1e reaches 10 % of the supply 0.59 ns before ph1 leaves 90 %, so the edges do not overlap. |
| input sampler on-resistance | at most 150 ohm at ss_cold, 1.7 V | unchanged | sw_boot reads 97 ohm at ss_cold, where the budget is stated. The 152.9 ohm at the crossing ss, 125 C, 1.7 V with low passives gives a 0.31 ns time constant on Cs1, which settles to 16 bits in 3.4 ns of a phase 1 of more than 100 ns. |

The edge times of the early-phase advance come from
`signoff sim benches/crossings.toml clkgen_timing --corner x_ff_rchigh --samples 0`, read from its record
at 10, 50 and 90 % of the supply.

## Drawn ota1

**Layout script grew on top of old runs.** LVS found top_p shorted to top_n after the script was
corrected, because Magic's `load ota1` read the ota1.mag left in the build folder and each run painted over
the last. The script deletes ota1.mag and ota1.gds before `load`, and `make layout` removes
build/layout/*.mag (`signoff run signoff/ota1.toml --only drc,lvs`, LVS pass).

**via1 end enclosure.** KLayout reported 695 and Magic 5560 via.5a/via.4a errors: Magic's 0.26 um via1
leaves 0.055 um of metal1 around the cut, and via.5a needs 0.085 um on two adjacent edges. via1 areas are
0.32 um now (same command, DRC pass).

**Metal3 minimum area.** Stacked via2/via3 pads of 0.4 um and short trunks of single-track nets were under
0.24 um2 (m3.6). via3 areas are 0.5 um and trunks at least 1 um long (same command, DRC pass).

**Load pattern with unequal sides.** LVS read ML as W = 38 against 42, because the second ML row had 11 n
units and 9 p units. The pattern is `nppnnppnnppnnppnnppn` (same command, LVS pass).

**CMFB level moved by the drawn wiring.** On the first drawn version ota1_ac at ff_cold, slow, refused its
figure: the transient's output common mode lay 20.5 mV from the AC operating point, against the bench's
20 mV bound. Parasitic capacitance on CR's switched nodes (up to 44 fF) acts as an extra switched
capacitor that moves where the CMFB settles. The CMFB switch rows moved next to the MIM block and the p
and n trunks were mirrored, which brings those nets to 28 to 33 fF and the gap to 17.7 mV (`signoff sim
signoff/ota1.toml ota1_ac --corner ff_cold --at rate=0 --samples 0`). The margin to the bound is thin.

**ota1_step failed on the extracted netlist.** The step bench saved ota1's device currents by schematic
name and wrote them to a raw file; on the extracted netlist those devices do not exist, `write` stopped
with "no writable vector found", and signoff voided the run. The deck now saves node voltages alone, so
CI prints no branch currents. The recorded bench ota1_branches runs the same circuit on the schematic and
prints every branch (see Integrator 1, mirror ratios). Extracted at tt: 69.2 ns fast, 241.5 ns slow, cascode 153 mV
(`signoff sim signoff/gendualmod.toml ota1_step --corner tt --at rate=1 --samples 0`).

## Crossings

**Early-phase advance below budget at ff, -40 C, 1.9 V with high passives.** ph1e falls 0.992 ns before
ph1 against the plan's 1 to 2 ns (1.011 ns at ff_cold). The advance is a chain of static gate delays that
spans 0.99 to 1.99 ns over all corners, the whole window, so shifting it cannot fix it; a delay with less
than 2:1 spread (a stage starved from the bias cell) can. The edges do not overlap there, so the budget
moved instead (Budgets moved).

**Input sampler Ron over budget at ss, 125 C, 1.7 V with low passives.** sw_boot reads 152.9 ohm at 1.4 V
against 150 (146 ohm at ss_hot): the low-capacitor corner shrinks the bootstrap capacitor against the gate
load. The effect is 0.31 ns on Cs1's time constant, and conversion is met there. The budget is stated at
ss_cold, where sw_boot reads 97 ohm, so it stands (Budgets moved); a larger bootstrap capacitor would
lower the figure at this crossing.

## OTA1 for noise

### Where the first OTA1's noise came from

A scratch copy of `ota1_noise` at ss_hot, fast, with ngspice's per-device noise summary (the extra
argument of `noise`), on the first landing's ota1: 35.5 uV in band, 99 % of it 1/f, in the recycling
diodes MD (60 % of the power), the recycling mirror MM (17 %), the folding sinks MF (12 %) and the diode-side
input units MA (7 %). Between 1 and 2 MHz the density is 33 nV/sqrt(Hz), and its thermal part comes from MD
(45 %), MA (19 %), MM (13 %), MF (5 %) and the loads ML (4 %). The recycling path carries most of both.

### Hand calculation, ss_hot (1.7 V, 125 C), fast mode

The budget is 5 uV in band (1/f and the white floor) and 8 uV of sampled white noise, which is about 13
nV/sqrt(Hz) at f_u = 28 MHz: the sampled power is S (pi/2) f_u / OSR, and 4kT = 2.2e-20 J at 125 C.

Single-device runs (scratch decks, ss at 125 C, gate-referred 1/f at 1 kHz, scaled to 1 um2) give S·WL =
1.35e-13 V2·um2 for pfet_01v8_lvt, 3.1e-13 for pfet_01v8 and 8.9e-13 for nfet_01v8. The band from bin 4
of the model's spectrum to fs/256 spans a ratio of 64, and with the measured slope the integral is about
5.5 kHz times the density at 1 kHz. A differential pair counts two devices.

**Way 1: a large pair, no chopper.** The pair within 3 uV needs 2 x 5.5e3 x 1.35e-13 / WL <= 9e-12, so
166 um2 a side, about 0.8 pF of gate on each summing node. Every other device adds its 1/f times (gm/gm1)^2.
Folding sinks at 1.25 times the tail current and 0.3 V of overdrive have gm/gm1 of about 0.7, so each sink
needs about 800 um2 to stay within 2.5 uV, and the loads about 100 um2. That is about 2200 um2 of devices;
β falls to 8 / (8 + 2 + 0.8 + 0.2) = 0.72 and Ceff rises to 2.5 pF, and the row closes at no margin.

**Way 2: a chopper at fs/2.** The input pair's gates, the folding nodes (at the n cascodes' sources) and the
loads (at the p cascodes' sources) are each swapped every cycle by switches on chop and chopb, which the
clock generator makes by dividing phase 1 by two. The signal passes two swaps (the gates and the folding
nodes) and comes back to base band. The pair and the sinks pass one swap on their way to the output, and
the loads one, so their 1/f and offset go to fs/2 and its odd harmonics. What stays in band is the
cascodes' noise (degenerated by the sinks and loads, negligible), the bias lines' noise (common mode) and
the chopped devices' density near fs/2, which is their white floor. The in-band estimate is therefore the
.noise spectrum of the unchopped devices over the band plus, for the chopped ones, the sum over odd k of
2 (2/(pi k))^2 times their density at k fs/2 (both sidebands of each harmonic, so a white density comes
back unchanged), all times the band. The pair stays small, with about 0.3 pF a
side, β = 8 / (8 + 2 + 0.3 + 0.2) = 0.76.

Way 2 is taken: it meets the 1/f term with margin at a tenth of the device area and keeps β high. The swap
comes just after phase 1 rises, after phase 2 has ended and long before ph1e falls, so neither sampling
instant sees it; the offset that it moves to fs/2 appears on x1 as a step of twice the offset each cycle,
which the summer and comparator see as a tone at fs/2.

**White noise.** With the 1/f gone, the white floor decides. For a plain folded cascode,
S = 2 · 4kT γ (gm1 + gmF + gmL) / gm1^2, with γ about 0.8. The first landing's sinks and loads are units of
the bias references (nfet W 1 L 1 at 25 uS and pfet W 2 L 1 at 20 uS per 2.5 uA unit at ss_hot, gm/Id
10 and 8). With a 70 uA tail, 90 uA sinks (36 units) and 55 uA loads (22 units), gm1 = 0.52 mS (gm/Id 15)
gives 15.6 nV/sqrt(Hz), over the 13 of the budget. Sinks at half that gm/Id (a longer unit) and the pair
at gm/Id 17 (gm1 = 0.6 mS, W/L near 350 in weak inversion, about 0.35 pF of gate a side) give 12.1
nV/sqrt(Hz). With the recycling mirror the diode and its copies add gm comparable to the pair's (58 % of the
first landing's white noise), so recycling stays only if its diode runs at high overdrive, which its
headroom under the input units does not allow at vcmi = 0.6 V.

**Settling and slew.** Ceff = 0.3 pF (output load in phase 2) + 8 pF x 2.5 / 10.5 = 2.2 pF, τ =
Ceff / (β gm1) = 2.2 / (0.76 x 0.6 mS) = 4.9 ns, f_u = β gm1 / (2 π Ceff) = 33 MHz, so the sampled white noise
is 12.1 nV x sqrt(1.571 x 33 MHz / 128) = 7.7 uV. The plain cascode slews at half the tail current, 35 uA
a side, against the plan's 50: the 1.5 pC of Cs1 at u = -0.5, v = +1 takes 43 ns, and the linear tail to
0.01 % about 8 τ = 39 ns, 82 ns in all against the row's 100. The switches add 2 gm Ron, about 5 %.

**Folding branch and kick.** The sinks carry 90 uA against the pair's 70 uA in slew, 1.29 times. At the
phase-2 edge the kicked side also takes C_tail ΔV_tail / t_edge, about 0.2 pF x 0.3 V / 2 ns = 30 uA, for
about 2 ns, which the sinks do not cover: the kick capacitors between the inputs stay, and row
ota1_fold_branch (the n cascode's drain-source voltage) decides.

**Power.** OTA1 70 + 2 x 55 = 180 uA fast, 45 uA slow, against 200 and 50. The first landing's ota1 drew 167
uA, so the modulator's fast power rises by about 24 uW from 419 uW at tt, and the divider adds under 2 uW.

**Totals at ss_hot, fast.** Quantisation 14.3, kT/C 9.3, OTA1 floor in band 12.1 nV x sqrt(15.6 kHz) =
1.5, OTA1 sampled white 7.7, the rest 2 uV: 19.0 uV, 85.4 dB against the budget's 85.1 and the row's 84.

### Chopper clock (clkgen)

This section records the divider as first built, clocked by ph1. It is now clocked by ph2 and ph2b
(section Integrator 1 in the top level); its devices and sizes are the same.

clkgen's ports are now `clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc chop chopb vdd vss`. chop and chopb
come from a static master-slave toggle flip-flop of transmission gates and inverters (24 transistors,
net prefix `dv_`), clocked by ph1 and ph1b, followed by two-inverter drivers. The master is open while
ph1 is low and takes chop itself as its input; the slave opens on ph1 rising, so chop and chopb swap once
each clock period, just after phase 1 starts. That is after ph2 and ph2e have fallen, and far from every
sampling instant.

**Sizing by hand.** Device data from a DC operating point at |Vgs| = |Vds| = vdd, W/L = 1/0.15:
nfet 476, 400, 315 and 667 uA/um at tt, ss_cold, ss_hot and ff_cold; pfet 183, 122, 152 and 194 uA/um.

- Drivers: load 0.1 pF plus about 10 fF of the driver itself. With a 10-90 % edge of about
  0.8·C·V/(0.7·Idsat), Wn = 1 and Wp = 2.5 give 0.48 ns falling and 0.49 ns rising at tt, 0.68 ns
  falling at ss_hot and 0.70 ns rising at ss_cold. That is under the 1 ns aim at every corner. Wp/Wn = 2.5
  sits between the pfet/nfet current ratios of cold (3.3) and hot (2.1), so neither edge is far slower.
- Predrivers: min size (0.42/0.84) for the driver's 6 fF of gate. The chop predriver has L = 0.25 so
  that it adds about one inverter delay, the delay of the slave inverter that chopb's path has and
  chop's has not.
- Flip-flop: min-size TGs (0.42/0.42) and inverters (0.42/0.84); each node is about 3 fF.
- Keepers: 0.42/0.15 pull-down and 0.42/1 pull-up. They are weak against the TGs during the
  ph1/ph1b overlap, and unequal on purpose (start-up below).
- Race: the master's input is chop, so a toggle can reach the master only through the predriver and the
  driver. The master TG is off about 0.15 ns after ph1 crosses mid-supply, plus up to 0.15 ns of
  ph1/ph1b skew. Chop leaves its rail 0.26 ns or more after ph1 crosses mid-supply. In scratch runs at
  tt, ss_cold, ff_cold and ff_hot, the held master node moved 46 mV at most while chop switched.
- Delay from ph1 rising: TG, inverter, predriver and half a driver edge, about 0.55 ns at tt.
  Distance to the last sampling instant: ph2 falls gap_21 before ph1 rises, so the distance is
  gap_21 + delay, about 5.2 ns at tt and 3.3 + 0.4 = 3.7 ns at ff_cold. ph1e falls about 120 ns away.
- Current at 4 MHz: each load swings once per 500 ns, so 2 · 0.1 pF · 1.8 V · 2 MHz = 0.72 uA.
  The drivers' own capacitance adds 0.06 uA, the flip-flop nodes (8 · 3 fF at 2 MHz) 0.09 uA, and
  the TG gates on ph1 and ph1b (6 fF at 4 MHz) 0.04 uA. The total is about 0.9 uA, against the 1 uA
  limit.

**Start-up.** A DC sweep at tt puts the trip point of the forward inverters at 0.88 V, the keepers' at
0.69 V and the chop predriver's at 0.76 V. The slave latch's balance point, where the keeper's output
equals the slave node, is dv_s = 0.899 V with dv_sb = 0.683 V. At that point the predriver output is
0.016 V and chop is 1.80 V. A latch caught at its balance point therefore still hands the master a full
level, and the first ph1 rise writes a defined state. The master's balance point puts mb at about
0.68 V, below the slave inverter's trip. If every inverter were equal, all divider nodes could sit at
one trip voltage, and no edge would leave that state.

**Simulated** (`signoff sim benches/recorded.toml clkgen_timing --corner C --out ...`). chop figures are
the same at both rates to within 0.02 ns, and the table gives the fast-rate values:

| figure | hand | tt | ss_cold | ff_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| delay ph1 rising to chop/chopb edge (ns) | 0.55 tt | 0.56 to 0.62 | 0.79 to 0.91 | 0.38 to 0.43 | 0.81 to 0.93 | 0.40 to 0.49 |
| chop/chopb skew at mid-supply (ns) | one inverter, compensated | 0.032 | 0.074 | 0.035 | 0.108 | 0.037 |
| least distance to a ph1e, ph2e or ph2 falling edge (ns) | 5.2 tt, 3.7 ff_cold | 5.15 | 6.51 | 3.71 | 7.42 | 4.31 |
| slowest 10-90 % edge of chop/chopb (ns) | 0.49 tt, 0.70 ss | 0.54 | 0.79 | 0.42 | 0.70 | 0.42 |
| missed or extra toggles, from the operating point, 4 and 1 MHz | 0 | 0 | 0 | 0 | 0 | 0 |
| missed or extra toggles after a 0-to-vdd supply ramp in 300 ns | 0 | 0 | 0 | 0 | 0 | 0 |
| clkgen idd at 4 MHz, old to new (uA) | +0.9 | 29.04 to 29.92 | 30.29 to 31.21 | 27.40 to 28.23 | 30.80 to 31.74 | 34.55 to 35.97 |
| the divider's part at 4 MHz / 1 MHz (uA) | 0.9 / 0.23 | 0.88 / 0.22 | 0.92 / 0.23 | 0.82 / 0.20 | 0.94 / 0.25 | 1.42 / 0.77 |

The existing phase edges moved by 2.2 ps or less at tt, ss_cold and ff_cold (bench runs of the old and
new netlists), and by 6 ps or less at ss_hot and ff_hot. The gaps, early-to-main times and strobe
ranges on the sheet still hold.

More start-up runs, on scratch decks of the same netlist with one clock generator:
- `.ic` of every divider node, chop and chopb at 0.70, 0.80, 0.85, 0.88, 0.90, 0.95 and 1.0 V at tt,
  and at 0.85 V at ss_cold and 0.88 V at ff_cold. chop reaches a rail within 0.7 ns and toggles
  exactly once in every period.
- Supply ramps of 20 ns at tt and 1 us at tt, ss_cold and ff_cold: no missed or extra toggle once the
  supply is up.
- In the bench runs, the operating point put the divider on a rail at every corner.

A scratch variant with equal keepers (tt) also started on a rail. So the unequal keeper does not fix a
failure that was seen. It is kept because it makes the start independent of which operating point the
solver finds.

**Failure: chop/chopb skew 0.20 ns at ss_cold in the first cut.** The first cut had drivers of 1/2.5,
both predrivers at L = 0.15, and a chopb predriver of 0.42/1.0. It showed 0.197 ns of skew at ss_cold
and 0.11 ns at ss_hot (scratch runs at 4 MHz).
- Cause: chopb's path has one more inverter, the slave's. At ss_cold the pfet is weak, so that
  inverter's rising output and chopb's rising edge are both slow.
- Fix: the chop predriver at L = 0.25, which delays chop by about that inverter. Skew is now
  0.108 ns or less at every corner.
- Also tried: a weak cross-coupled inverter pair between the predriver outputs gave 0.06 ns. It costs
  4 more transistors and some crowbar current, and was not kept.

**Open.**
- At ff_hot the divider draws 1.42 uA at 4 MHz. About 0.55 uA of that is leakage: the 1 MHz figure,
  0.77 uA, is 0.55 uA above its dynamic 0.22 uA, mostly in the L = 0.15 drivers. At tt it draws 0.88 uA.
- The clock generator is now 29.9 uA at tt, against its 15 uA budget, and was 29.0 uA before.
- Cost: a lone clock generator at 4 MHz for 2.05 us at tt takes 53313 Newton iterations against 51319
  (+3.9 %), with the same number of time points (20877 against 20881). Analysis time is 15.3 s against
  12.1 s, run side by side with `rusage all`. The device count goes from 110 to 134.
- The clkgen_timing deck now simulates three clock generators, the third on the ramped supply.

**Drivers resized for the real load.** The chopper switches of the drawn ota1 put about 0.45 pF of gate
on each of chop and chopb, not the 0.1 pF first assumed. The drivers went to Wn 4 / Wp 10 and the
predrivers to three times minimum (the chop predriver keeps L = 0.25), and the bench loads moved to 0.45
pF (cap_mim_m3_1 14.6 um). `clkgen_timing` at tt, ss_cold and ff_hot: chop swaps 0.53 to 1.08 ns after ph1
rises, 4.4 ns or more from any sampling edge, skew at most 0.12 ns, edges 0.45 to 0.81 ns, no missed or
extra toggle; the clock generator draws 32.5 uA at 4 MHz at tt (29.0 before the divider), 3.5 uA of it the
divider, its drivers and their loads. ss_hot and ff_cold were not rerun with the larger load.

### OTA1 sized and simulated
Runs are
`signoff sim signoff/gendualmod.toml BENCH --corner C --samples 0 --at rate=R` on the schematic (a scratch
copy of the configuration with the drawn ota1 removed), the noise figures a scratch copy of `ota1_noise` with the
chopper held in state 1 and ngspice's per-device noise vectors, input-referred through the bench's own
gain. Figures at ss_hot, fast, unless named.

**Single-device runs first (scratch decks, ss, 125 C, 2.5 uA diodes).** The hand calculation's pair does
not exist at ss_hot: an lvt pair of W/L 350 at 35 uA reaches gm/Id 13.8, not 17 (0.48 mS), and gm/Id
saturates near 16 above W/L 1000, because n is about 1.7 at 125 C. The units for half the first landing's
gm/Id: nfet W 1 L 4 (gm/Id 5.1, vdsat 0.34 V) or W 1 L 6 (about 3.5, 0.42 V); pfet W 1 L 2 (4.2, 0.41 V).
Regular pfets have |Vth| 0.85 to 1.1 V, so the p cascode must sit in deep weak inversion (W 200 L 1) for
the loads to keep 0.42 V: vbpc1 - vbp1 is only what the two diode densities give.

| quantity | hand | simulated |
|---|---|---|
| tail | 28 units, 70 uA | 32 units of pfet W 1 L 2, 78 uA at tt |
| pair gm at ss_hot | 0.6 mS, gm/Id 17 | W 10 L 0.5 x 40 a side: gm/Id 15, about 0.58 mS; 0.70 mS at tt |
| sinks | 36 units, 90 uA, gm/Id 5 | 40 units of nfet W 1 L 6, 95 uA (1.22 to 1.25 times the tail) |
| loads | 22 units, 55 uA | 16 fixed + 8 CMFB units of pfet W 1 L 2, 56 uA |
| OTA1 current | 180 uA fast | 183 to 194 uA fast, 47.5 to 49.4 uA slow (ota1_branches, five corners) |
| white density at f_u | 12.1 nV/rtHz at 33 MHz | 14.1 nV/rtHz at f_u = 26.0 MHz (11.5 at tt, 33.7 MHz); slow 31.8 at 8.0 MHz |
| sampled white, S (pi/2) f_u / 128 | 7.7 uV | 8.0 uV fast; 10.0 uV slow |
| in band with the chopper | 1.5 uV | 1.8 uV (no chopping: 7.2 uV); 1.4 uV at tt; 2.0 uV slow |
| tau, f_u | 4.9 ns, 33 MHz | 4.6 ns, 26 MHz (tt 3.0 ns, 33.7 MHz) |
| settling to 0.01 % | 82 ns | 82.4 ns (53 to 82 fast, 185 to 275 slow over the corners) |
| DC gain | | 61.0 to 65.2 dB; phase margin 79 to 82.5 deg, hold phase 72 to 83 deg |

Shares of the white floor at f_u, ss_hot: sinks 49 %, pair 25 %, fixed loads 11 %, CMFB loads 5 %,
input chopper switches 3 %, each cascode pair 3 %. In band with the chopper the unchopped n cascodes
(0.34 uV) and the input switches (0.30 uV) are the only terms besides the chopped devices' floor.

**Long sinks are quieter, against the first guess that triode was to blame.** With W 1 L 3 sinks the sinks
gave 57 % of a 15.7 nV/rtHz floor. Raising their drains into saturation made it worse (16.6). At equal
current, L 1, L 3 and L 6 sinks gave 16.5, 12.8 and 10.4 nV/rtHz of input-referred noise at 30 MHz: the
nfet's 1/f still reaches 30 MHz at L 1 (18.7 nV at 10 MHz), and gm falls with L. The sinks are now W 1 L 6,
with their drains at 0.37 to 0.41 V, at or just under vdsat, which lowers their gm further. Scratch noise
runs at ss_hot.

**The phase-2 kick turns the folding branch off: 308 uA from a 78 uA tail.** With the first cut (pair
W 10 L 0.35 x 40, CD kept) the kicked side's input device carried 308 uA for about 1 ns at tt against
86 uA of sink, the n cascode fell to 0.01 uA and its source rose by 0.2 V while the output fell by 0.35 V:
fold_vds_min_mv -77. The charge is the pair's gate and source capacitance discharged as the tail node
follows the kicked gate down by 0.27 V (the off device's Cgs sees 0.57 V); the W6 budget rule asks for 170
uA of sink, which the power budget does not have. A smaller pair (x 20) still peaked at 213 uA; CD of
1.46 pF each cut the peak to 164 uA and kept the cascode's drain-source voltage at 0.27 V, but settling
no longer finished in phase 2. Fix: CBp, CBn (0.8 pF) from each output to its n cascode's source. When
the output falls, it pulls the source down with it, so the cascode stays on (274 uA peak, never below
1 uA at tt) and passes the kick current to the output; at f_u the capacitor's current returns through
the cascode to the same output, and the margin stays at 79 to 82 deg. CD is gone: with CB in place
and a 30-unit tail it cost 17 ns of settling at ss_hot (109.9 ns with CD, 92.5 ns without). Runs: ota1_step at tt and ss_hot.

**Open: row ota1_fold_branch.** Even with the cascode on, the falling output itself comes within 17 to 48
mV (fast) and 53 to 144 mV (slow) of the cascode's source: the kick takes the output to 0.32 to 0.36 V,
below the 0.37 to 0.41 V the L 6 sinks need at their drains. fold_vds_min_mv misses 75 mV at every
corner fast and at ss_hot and ss_cold slow. Lowering the source level by a lower vbnc1 costs sink noise
(L 3 sinks: 12.8 against 10.4 nV/rtHz); keeping CD costs settling. A smaller kick (int1's network) or a
plan decision that a conducting cascode in triode for 5 ns meets the row's intent is needed.

**Gain 55 dB with short cascodes.** The first complete cut gave 54.9 dB at tt: the pair at L 0.35
(ro 20 kohm) and sinks at the edge of saturation made a 13 kohm folding node, and the loads sat in triode
(0.30 V against vdsat 0.34 V). Pair L 0.5, n cascode W 60 L 1.5, p cascode W 200 L 1 and vbpc1's
reference from pfet W 2 L 4 to W 1 L 4 (0.42 V across the loads at tt) give 63.6 dB at tt and 61.0 dB at
ff_hot, the lowest corner (ota1_ac, every corner and mode). The higher gain also removed a slow creep
that had held tau at 5.2 ns: settling at ss_hot went from 89.5 to 78.0 ns with CB at 1.8 pF. At 1.8 pF x1
rang through its final value (2 mV), which ota1_step's time-constant fit refuses; CB at 0.8 pF gives
82.4 ns without it.

**Slew.** The plain cascode slews at 46 to 53 uA a side fast at tt (ota1_branches), above tail/2 because
CB passes the kick current to the output; 31 uA on the p side at ss_hot. The plan's 50 uA is not met
everywhere, but the settling rows are met with 8 % margin at ss_hot (82.4 against 90).

**Bias set 1 moved with the units.** vbp1 reference pfet W 2 L 1 to W 1 L 2 (its copies feeding vbn1 and
vbnc1 too), vbpc1 pfet W 2 L 4 to W 1 L 4, vbn1 nfet W 1 L 1 to W 1 L 6, vbnc1 nfet W 1 L 4 to W 1 L 8;
unit currents, the 4:1 switching and set 2 unchanged. Mirror ratios (ota1_branches, five corners, both
modes): tail 0.97 to 1.00, sinks 0.97 to 0.98, fixed loads 0.96 to 0.98, CMFB loads 0.82 to 0.95 (set by
the CMFB). Rate ratios with the bias_check probes sized to the new references (scratch copy): 3.83 to 3.96
at tt, ss_cold and ff_hot (vbpc1 at ss_cold is the low one); set 2 reads 3.87 to 3.98 as before.

**Mirrors as one device with mult.** Every mirror is one instance of the kit's device with mult = its
unit count (tail 32, sinks 40, loads 16 and 8), the unit its bias reference; ota1_branches therefore
reads one current a branch.

### Row ota1_fold_branch: attempts against the phase-2 kick

Runs on the
schematic, `signoff sim signoff/gendualmod.toml ota1_step --schematic --corner tt,ss_hot,ss_cold,ff_hot,ff_cold
--samples 0 --at rate=R -j 2`, ota1_ac likewise, branch currents from `signoff sim benches/recorded.toml
ota1_branches --corner C --at rate=1`. Where the post refuses the time-constant fit ("x1 rings through its
final value" or "4 samples in the fitting band") settle_ns and fold_vds_min_mv are read with the post's own
step_figures and cascode_vds on the same record (marked *). Fold is fold_vds_min_mv, casn the n cascode's
source at rest.

**Why the cascode falls out: it is starved, not kicked.** ota1_branches at ss_cold, fast, first landing of
the plain cascode: after the kick (2 to 20 ns) the input device on the falling summing node carries the
whole tail (72 uA) into the folding node of outn, the sink keeps 90 uA at 0.29 V (it is not the sink that
fails), so the n cascode carries only 18 to 22 uA against 54 at rest. Its source therefore wants to sit
higher than at rest while the output, carried down by Ci1, sits at 0.30 V (0.38 V at ss_hot): the cascode
sits in triode at 17 to 30 mV for 2 to 10 ns, until the output slews back. The row needs
casn(rest) <= output minimum - 75 mV - the cascode's own rise from 54 to 20 uA, which is about 0.2 V at
ss_cold and 0.3 V at ss_hot. The L 6 sinks leave saturation there at ss_hot, and the gain and the output
common mode go with them.

| attempt (fast unless named) | tt | ss_hot | ss_cold | ff_hot | ff_cold | other figures |
|---|---|---|---|---|---|---|
| first landing: fold, mV | 28.9 | 16.5 | 17.0 | 48.4 | 43.3 | settle 66.3 / 82.4 / 75.0 / 59.9 / 53.3 ns; gain 63.6 / 61.2 / 65.1 / 61.0 / 64.8 dB; PM 79 to 82.5 deg; casn 0.372 / 0.442 / 0.332 / 0.425 / 0.321 V |
| first landing, slow: fold | 90.3 | 70.2 | 53.3 | 144 | 121 | settle 220.5 / 275.5 / 255.4 / 196.7 / 185.4 ns |
| 1a. CD 13.5 um (about 0.4 pF each, crossed inp-inn), CB kept | 89.0 | 58.1 | 74.9 | 110.8 | 138.2 | settle 87.2 / **106.1** / 94.7 / 82.5 / 70.3 ns; tau 4.6 to 7.6 ns at ss_hot |
| 1b. CD 9 um | 53.7 | 36.6 | - | - | - | settle 75.5 / **94.8** ns |
| 2a. vbnc1 reference nfet W 1 L 6 | 52.4 | 46.6 | 28.7 | 95.7 | 70.7 | settle 66.3 / 89.0 / 75.1 / 60.1 / 50.1; casn 0.323 / 0.377 / 0.292 / 0.363 / 0.283 |
| 2b. vbnc1 nfet W 1 L 4 | 123.5 | 146.1 | 61.2 | 235 | fit refused | settle 68.7 / **107.3** / 77.0 / 65.2; ss_hot: sinks 85 uA in triode at 0.31 V, loads pulled to 46 uA, output common mode 1.06 V (the fold "margin" is the common mode rising, not a design) |
| 3a. sinks nfet W 1 L 4 x 40 (vbn1 reference W 1 L 4), vbnc1 as drawn | 27.4 | 14.0 | 16.2 | 44.6 | 41.8 | settle 67.6 / 82.4 / 75.9 / 61.2 / 55.8: same casn, same fold |
| 3b. sinks L 4, vbnc1 nfet W 1 L 4 | 93.9 | 94.9 | 49.5 | 171 | 111 | settle 70.1 / **100.7** / 76.9 / 66.7 / 54.6; casn 0.266 / 0.301 / 0.247 |
| 3c. sinks L 4, vbnc1 lvt nfet W 1 L 8 | 80.8 | 49.6 | 61.4 | 110 | 141 | settle 69.0 / 87.2 / 77.2 / 63.0 / 55.6; gain **60.1 / 59.8** dB (tt, ss_hot), vocm 0.95 V |
| 3d. sinks L 6, vbnc1 lvt W 1 L 8 | 104.2 | 66.5 | 78.2 | 145.5 | fit refused | settle 68.7 / **95.5** / 77.6 / 61.1; gain **56.1 to 57.2** dB, vocm 0.96 to 1.00 V; slow: fold 177 to 299, settle 203 to 313 |
| 3e. 3d with CB 25 um (1.25 pF) | 119* | 81.2 | 91* | 163* | 179* | settle 76.4* / **92.6** / 81.9* / 71.4* / 64.3*; x1 rings through its final value at four corners |
| 3f. sinks nfet W 2 L 8 x 40 (vbn1 W 2 L 8), vbnc1 lvt W 1 L 8 | 80* | 50.9* | 60.6* | 111* | 139* | settle 68.6* / 79.2* / 75.1* / 64.1* / 63.5*; rings at every corner; gain 61.2 / 60.5 / 62.3 / **59.2** / 60.7 dB |
| 3g. 3f with vbnc1 lvt W 1 L 6 | 151* | 107* | 113* | 213* | 212* | settle 73.0* / 85.3* / 79.8* / 77.9* / 69.2*; rings; gain **55.1 to 57.5** dB, vocm 0.95 to 1.00 V |
| 3h. 3f with vbnc1 lvt W 1 L 5 | 212* | 173* | 158* | 301* | 266* | settle 77.1* / **105.0*** / 83.1* / 85.1* / 73.0* |
| 4. pair x 30 units a side with 3d | 87.2 | 57.4 | 60.9 | 129.5 | 143.6 | settle 70.5 / **96.4** / 79.2 / 63.4 / 56.5: less gate charge, but less gm at the same tail |

Observations:
- CD cuts the output's excursion (kick ratio 2.01 to 1.41 at ss_hot with 13.5 um) but lowers beta and raises
  Ceff: tau 4.6 to 7.6 ns at ss_hot, settling 82 to 106 ns, and still only 58 mV. Dropped.
- Lowering vbnc1 moves fold about one for one with casn at ss_hot and tt, less at ss_cold (0.4 to 1), but
  every level low enough for 75 mV at ss_hot puts the sinks into triode there: the folding node's
  resistance falls (gain 55 to 60 dB against 61 to 65), the sinks lose current, the CMFB runs out of range
  and the output common mode rises 50 to 150 mV. Part of every such fold figure is that common-mode rise.
- A regular-nfet vbnc1 reference tracks the lvt cascode badly over temperature (casn 0.44 V at ss_hot, 0.33
  at ss_cold). An lvt reference (W 1 L 8) gives the better direction (0.35 / 0.24 V), but not the 0.2 V that
  ss_cold needs with the sinks saturated at ss_hot.
- Sinks with a lower vdsat (L 4, or W 2 L 8) keep settling at ss_hot only while gain falls to 59 to 60 dB
  (L 4) or the folding node's extra capacitance makes x1 ring through its final value (W 2 L 8), which the
  post's time-constant fit refuses.
- CB larger than 0.8 pF rings (as at 1.8 pF before).

**What would meet the row.** The cascode is starved because the sinks carry 1.25 times the tail: during the
slew the cascode keeps a quarter of the tail. The W6 budget rule asks for 1.25 times the peak input
current (170 uA of sink), which the 200 uA OTA1 budget does not hold with a 78 uA tail. Within this budget
the remaining choices are (a) a phase-2-timed boost of the sinks and loads for the first ~10 ns of phase 2
(the architecture's "phase-2-timed boost"), which needs a timing edge the clock generator does not make,
(b) a smaller summing-node kick in int1's network, or (c) a plan decision on the row. No design change is
kept: the drawn ota1 and bias set 1 are as before.

5. A phase-2-timed boost, tried on a scratch copy of the netlist: a timer inside ota1 (a 5 um MIM unit
precharged to vdd in phase 1 and discharged in phase 2 by one vbn unit, about 15 ns fast and four times
that slow, with a NAND of ph2 and the timer node) switched 16 extra sink units onto each folding node and
16 extra load units onto each load node for the first part of phase 2. The cascode then carried more
current, but its weak-inversion VGS rose by only tens of millivolts: fold_vds_min_mv went from 17.0 to
22.3 mV at ss_cold and 21.6 mV at ss_hot, while settling slowed from 75.0 to 100.2 ns (ss_cold) and 109.7
ns (ss_hot). Dropped.

6. The dip itself, on the extracted ota1 at tt, ss_hot and ss_cold, fast (`signoff sim
signoff/gendualmod.toml ota1_step --corner tt,ss_hot,ss_cold --samples 0 --at rate=1` on scratch copies).
At ss_hot the kick takes x1n from 0.837 V to 0.447 V in 2 ns while casn rises from 0.440 to 0.42 V under it;
the summing node falls from 0.69 to 0.24 V. The output follows the summing node through Ci1 because x1 carries
only 0.35 pF in phase 2.

| attempt 6 (extracted, fast) | tt | ss_hot | ss_cold | other figures |
|---|---|---|---|---|
| as drawn: fold, mV | 54.8 | 29.9 | 39.4 | settle 65.6 / 86.9 / 78.2 ns |
| 6a. 0.5 pF MIM on each x1 | 87.9 | 54.0 | 76.9 | settle 81.0 / **101.6** / 91.2 ns |
| 6b. sw_sum W 5 (Ron about 4 times) | 51.6 | 27.6 | 39.5 | settle 71.8 / 95.0 / 84.8 ns |
| 6c. sw_sum W 2 | 54.3 | 31.2 | 42.8 | settle 82.0 / **108.1** / 99.0 ns |
| 6d. vbnc1 reference nfet W 1 L 6 | 105.4 | 86.8 | 71.7 | settle 65.5 / 98.6 / 78.2 ns; gain 60.5 dB tt fast (63.6 before); at ss_hot and ff_hot ota1_ac refuses its own operating point (x1's common mode 0.99 V, 23 to 27 mV between AC and transient) |
| 6e. 6d with 0.13 pF on each x1 | 118.3 | 98.0 | 85.7 | settle 71.5 / **101.1** / 82.3 ns |
| 6f. vbnc1 reference lvt W 1 L 9 | 145.0 | 85.3 | 127.9 | settle 67.2 / 97.7 / 80.4 ns; gain **55.8** dB slow tt, **58.9** fast ss_cold; common mode up to 0.99 V |
| 6g. vbnc1 lvt L 10, L 11, L 12 | 112 / 87 / 68 | 58 / 39 / 23 | 102 / 81 / 64 | lvt references swing casn by 130 to 150 mV from ss_cold to ss_hot |

A slower top-plate switch spreads the kick over a nanosecond or two, which the 5 ns loop does not
follow, so it costs settling and moves nothing. A load on x1 and a lower cascode bias both work on the dip,
but each spends the settling margin at ss_hot or the sinks' saturation.

**Fix: the phase-2 charge in two halves.** The kick is Cs1 (u - v) delivered at once; at u = -0.5, v = +1
that is 0.75 V a plate. If Cs1's bottom plates go to vcm first, the input half Cs1 (u/2) reaches the summing
node, and the reference half Cs1 v/2 follows once the OTA has begun to slew. The larger half is at most two
thirds of the whole kick. The final charge, and so the loop's coefficient, is unchanged, and the vcm
switch's noise is not sampled, because the reference switch sets the bottom plate again before phase 2
ends. The input common mode equals vcm, so the two sides' charges cancel at the vcm pin.

A scratch ota1_step with ideal-timed window sources first gave fold 81.9 / 33.9 / 66.0 mV (tt, ss_hot,
ss_cold) with a 6 ns window and 140.9 / 73.4 / 119.4 mV with 12 ns, at a cost of 0.4 to 1.8 ns of settling.
The window is made in dacsel, from ph2 alone: a long nfet (W 0.42 L 4) discharges a 7.5 um MIM (about
0.12 pF) after ph2 rises, a wide pfet resets it within 2 ns of ph2 falling, and two inverters square the
slow ramp into one fast edge (dlys) for the gates that read it. pv = ph2 and not yet delayed drives two
sw_tg_lvt switches from vcm to the bottom plates in int1; dp and dn gain a fourth NAND input, re, which
rises only once pv is off, so the vcm and reference switches break before they make. Long-channel current
falls at the slow and hot corners, which is where the window is needed: the window reads 9.5 ns at tt,
16.2 at ss_hot, 12.0 at ss_cold, 8.7 at ff_hot and 5.5 at ff_cold, with the reference switches closing
0.18 to 0.40 ns after the vcm switches open (`signoff sim benches/recorded.toml cmp_decision`, five
corners). With a 7 um capacitor and no squaring inverters the windows were 9.5 to 16.6 ns; a 6 um one
left 75.4 mV at ss_hot and an 8 um one gave 125 mV but 93.9 ns of settling there.

**Failure: the comparator's latch flipped while dly_n ramped.** The first agree run of the whole
modulator with the window (ss_hot, 220 cycles) decided +1 on a 97 mV input in cycle 132 and then, 23.5
ns after clk fell, dout fell to 0 within one 0.74 ns solver step, with phc low and both latch inputs
low. dly_n was at 0.85 V, in the middle of the NAND and NOR that read it then. The same deck stopped at
cycle 133 with more nodes saved did not repeat it, so it is the solver's, not the latch's. Fix: the
gates read dlys, the squared copy, so the slow ramp drives a single inverter; the capacitor went from 7
to 7.5 um to keep the window.

| 7.5 um window, extracted ota1 | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| fold, fast, mV | 110.3 | 98.3 | 109.4 | 133.8 | 143.2 |
| fold, slow, mV | 197.3 | 177.6 | 164.7 | 247.8 | 228.3 |
| settle, fast, ns (before the window) | 66.3 (65.6) | 91.2 (86.9) | 80.2 (78.2) | 57.7 | 56.1 |
| settle, slow, ns | 226.2 | 286.5 | 271.0 | 219.8 | 188.5 |

Runs: `signoff sim signoff/gendualmod.toml ota1_step --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0
--at rate=0,1`. Row ota1_fold_branch is met at every corner and mode. Settling at ss_hot, fast, is 91.2 ns, inside the
100 ns row by 8.8 % and 1.2 ns outside the 10 % margin of the slew budget, which stands in
`signoff/pending`.

**Bias set 1 after the change.** `bias_check` at tt, ss_cold and ff_hot (`signoff sim benches/recorded.toml
bias_check`), with its probes resized to the new references: set-1 rate ratios 3.83 to 3.96, set 2 3.87 to
3.98. vbpc1 at ss_cold (3.83) lies 4.3 % under 4:1, outside the 4 % budget, and stands in
`signoff/pending` as a budget miss.

### What the chopper leaves in band

The chopper swaps once a cycle (just after phase 2 falls since the divider moved to ph2, section
Integrator 1 in the top level), so the OTA's offset and 1/f noise change sign from one cycle to the next. Three things stay:
- a residual offset, from unequal charge injection of the chopper switches into the summing nodes and from
  the swap's glitch settling into Ci1. `make offset` runs `int1_offset` (benches/int1_offset.sp): int1
  alone with the input and both references on vcm, 12 fast cycles with the chopper running and then held,
  on one mismatch draw; the offset is x1's drift per cycle over Cs1/Ci1, taken from samples two cycles
  apart so that both see the same chopper state;
- a square wave on x1 at fs/2 of twice the output-referred offset, which reaches the comparator through
  the summer and is shaped like quantisation noise (the `ripple` figures of the same run);
- the chopped devices' density near the odd harmonics of fs/2, which is their white floor, and the
  unchopped devices' own noise (the n and p cascodes, the chopper switches on the output side, the bias
  lines): together the `noise_band_uv` of the model bench, 1.4 to 2.0 uV against 6.6 to 9.0 uV that the
  same devices would put in band unchopped (`noise_band_unchopped_uv`).

`make offset` on the schematic at tt, fast (nominal and five fixed-seed mismatch samples): with the chopper
held, the input-referred offset spreads from -1.19 to +1.24 mV (sigma 0.98 mV); with it running, from -0.15
to +0.17 mV (sigma 0.13 mV), about seven times less. The running chopper leaves a cycle-to-cycle step of
2.5 to 8.2 mV on x1 (0.15 to 0.50 mV held), the fs/2 square wave above. The nominal sample reads zero both
ways, as the symmetric circuit should. .noise cannot show any of this: it sees one switch state.

### Drawn ota1 for the chopped circuit

The drawn OTA is layout/ota1.tcl, a Magic script that places the kit's device generators in rows, each
row flipped against the one below, so that two neighbours share one channel: of gate tracks, or of
source and drain tracks, one metal2 track per net. Where stubs of two nets from the two rows meet in
x, the lower row's net takes the lower track; where no such order exists, each row keeps its own
tracks in that channel. The tracks join metal3 trunks drawn inside the cell over the rows, packed
into columns at the left and right edges; nets whose trunks do not overlap in height share a column,
and a net with a single track and no capacitor gets no trunk and is labelled on its track. The MIM
capacitors lie over the rows between the two trunk groups; a top plate reaches its trunk leftwards, a
bottom plate rightwards, on metal4. The unit counts and sizes are variables at the top of the script,
so a schematic change is one edit there.

Placement, bottom to top:

| rows | devices | arrangement |
|---|---|---|
| 10 | sinks MF | 8-finger devices, drain strips p n n p, a dummy unit at both row ends |
| 1 | input and folding choppers MI, MO beside the n cascodes MC and the n halves of the CMFB switches | choppers as single fingers, since the generator staggers L 0.15 gate contacts; MC as 6 fingers of 10 um |
| 1 | load chopper MU, p halves of the CMFB switches, last tail row | MU as 4 fingers of 10 um |
| 1 | p cascodes MQ | 20 fingers of 10 um, each in its own well on pcas_p or pcas_n |
| 4 | input pair | 2 rows of 20 two-finger units (a b b a ..., the second row mirrored), dummy units at the row ends and a dummy row above and below |
| 1 | tail MT | 8-finger devices, dummies at the row ends |
| 2 | loads ML and MK | 8-finger devices, drain strips p n n p, dummies at the row ends |
| over the rows | cascode capacitors CB, CMFB capacitors | CB 20 x 20 um one above the other; CCp and CCn on one diagonal of a quad, CRp and CRn on the other, in a ring of 8.5 um dummies joined on metal4 and tied to vdd; the quad's inner plates drop on metal4 to metal3 tracks between its rows, which leave the quad and rise to metal4 |

Devices of unequal size in one row are 0.7 um apart, because abutted guard rings of different heights
put their contacts too close (licon.2, ct.2). P devices across such a gap share one drawn well,
since a 0.7 um gap between wells breaks nwell.2a.

The cell is 68.1 x 199.9 um, 13625 um² (`signoff run signoff/ota1.toml --only drc,lvs`, ota1.area_um2).
The devices' own area is 2716 um² (1699 um² of MOS W·L, 1017 um² of MIM), so the cell is 5.0 times
its devices, within the aim of 6 times (16295 um²). The earlier drawing was 90.1 x 368.9 um, 12.2
times. The gain came from the trunks inside the cell (22 um of width), the capacitors over the rows
(94 um of height), the shared channels, tracks at 0.7 um pitch instead of 0.9 um, and the narrow rows
side by side. The largest remaining loss is the channel below the load-chopper row: its stubs and the
ones of the chopper and cascode row below admit no shared order, so it holds 24 tracks (16.8 um).

Checks, with the schematic as netlisted by `make netlists` (MF at W 1 L 6):

| check | result | command |
|---|---|---|
| Magic and KLayout DRC | 0 errors | `signoff run signoff/ota1.toml --only drc` |
| LVS | 47 devices and 17 ports match | `signoff run signoff/ota1.toml --only lvs` |
| extracted netlist | 482 device lines, 59 after merging; every labelled internal net present | `make extracted` |
| planted gate swap | caught by LVS | the patch applied in a copy, `make layout extracted` |

Failures on the way, with cause and fix:
- inp and inn shorted in LVS. At L 0.15 the generator puts every second gate contact at the top of a
  multi-finger device, where the script took it for a drain strip. Short choppers are now drawn as
  single-finger units.
- licon.2, ct.2 and mcon.2 between abutted devices of unequal height. They are now 0.7 um apart.
- difftap.3 with a 0.4 um gap. The gap is now 0.7 um.
- nwell.2a and hvi.5 across those gaps in p rows. The script now draws one well over both devices,
  reaching 0.265 um beyond them as the devices' own wells do; a wider fill broke nwell.2a across a
  shared channel.
- capm.2b_a and capm.11: metal3 within 1.2 um of a MIM bottom plate and 1.34 um of its capm. The
  quad's tracks now keep 1.3 um from the plates, and the trunks at least 1.5 um.
- met1.2 in shared channels: stubs of one net from the two rows a little apart in x left a notch
  between their via pads. They are now joined by metal1 at the track.
- met3.2 between neighbouring trunks at 0.7 um pitch: via3 on a trunk is now no wider than the trunk.
- merge_parallel refused Magic's scale suffixes (ps=3.1338k on the joined dummy units), so
  tools/merge_parallel.py now reads SPICE numbers with their suffixes; tests/test_merge_parallel.py
  checks a known answer and garbled numbers.

Open: CD_SIZE above 0 stops the script ("capacitor net inn needs trunks on both sides"), since CDn
would need its top plate on the right; drawing that unit mirrored would fix it.

Failures of the first redraw, before it was compacted:
- inp and inn shorted in LVS. At L 0.15 the generator puts every second gate contact at the top of a
  multi-finger device, where the script took it for a drain strip. Short choppers are now drawn as
  single-finger units.
- licon.2, ct.2 and mcon.2 between abutted devices of unequal height. They are now 0.7 um apart.
- difftap.3 with a 0.4 um gap. The gap is now 0.7 um.
- nwell.2a and hvi.5 across those gaps in p rows. The script now draws one well over both devices.
- merge_parallel refused Magic's scale suffixes (ps=3.1338k on the joined dummy units), so
  tools/merge_parallel.py now reads SPICE numbers with their suffixes.

### Drawn ota1 back in the benches

The first runs of the OTA1 rows on the extracted netlist of the compact layout (`signoff sim
signoff/gendualmod.toml ota1_ac ota1_step model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold`) found two
failures that the schematic did not show.

**Output common mode 23 to 32 mV off in the clocked transient.** ota1_ac refused its margin at ss_hot
and ff_hot, fast: the AC operating point, whose servo holds cmfb - vbp1 = output mean - vcm exactly,
put the output mean at 0.928 to 0.932 V, the switched-capacitor CMFB in the transient at 0.951 to 0.960 V,
at the same cmfb level. The schematic read 6 to 7 mV there. The CMFB switches' charge and the drawn cmfb
and plate nets' wiring shift the level that the refresh capacitors set, by a share that falls as the
capacitors grow. CC went from 8.5 to 12 um and CR from 6 to 8.5 um: the difference is now 8.2 to 13.4 mV
at tt, ss_hot, ff_hot and ff_cold, fast, against the bench's 20 mV bound.

**x1 overshoots its final value after the slew at the fast corners.** At ff_hot and ff_cold the output
passes its final value once, by 0.045 to 0.056 % of the step, about 50 ns into phase 2, and then settles
(0.01 % at 62.5 ns, ff_hot fast). ota1_step's time-constant fit refused any crossing of the final value in
its band, so the settling, folding-branch and SNR rows got no value there. The small-signal margin is 77
to 80 deg; the overshoot follows the slew's end. The fit now takes the approach up to a single crossing
when the excursion beyond it stays under a tenth of the band's top (0.1 % of the step, an overshoot ratio
of a damping factor near 0.6); larger ringing still gives no figure (tests/test_ota1_step.py, both
cases). At ff_cold fast the approach crosses the band in about 3 ns, which the deck's 1 ns step cap
sampled three times, so int1_step.inc now caps steps at 0.5 ns.

## Agreement on one bit sequence, and SNDR against SNR

### Agreement on one bit sequence (rows model_agreement and model_decisions)

**What the bench does now.** `agree` (model/agree.py) runs benches/agree.sp as before (whole
modulator, fast mode, u = 0.5 cos(2 pi fs/50 t) from zero state, 200 cycles; solver options
unchanged) and now saves x2, phc and the comparator input (sump - sumn) as well. Each cycle n runs
from the n-th ph1e fall to the next (benches/post/agreement.py): u, x1 and x2 are sampled at the
ph1e fall, where the integrators sample; u, x1, x2 and the comparator input again at the phc rise
that follows within 5 ns (the strobe, where the summer's output is decided); v[n] is dout at a
quarter and at three quarters of the cycle, which must agree and lie at a logic level. The strobe of
cycle n decides v[n], integrator 1 integrates it in phase 2 of the same cycle, and the model's
x1[n + 1] takes the same v[n]. The model (model/gendualmod_model.sv) gets a forced mode:
`+decisions=FILE` feeds back v from a file in place of its comparator (model.run's `bits=` argument
was an output path only, so it could not do this), `+x1_in=` and `+x2_in=` give the summer,
integrator 2 and the resonator path another loop's states, and `+x1_init=`, `+x2_init=` a start
state. The trace gains the comparator input w (less v_os) and the comparator's own decision q.

The model runs five ways on the samples:

| run | drives | figure |
|---|---|---|
| forced | u at the ph1e fall, v from dout, from the transistors' x1 and x2 at cycle 20 | int1_peak_error_pct over cycles 20 to 199 (row model_agreement) |
| forced from zero | u at the ph1e fall, v from dout, from zero state at cycle 0 | forced_from_zero_peak_error_pct, printed only |
| int2 | u at the ph1e fall, v from dout, from zero state, integrator 2 driven by the transistors' x1 | x2_peak_error_pct |
| summer | u, x1, x2 at the strobe into the summer | decisions_against_dout: cycles whose model comparator input is more than 5 mV on the side against dout (row model_decisions, max 0, every corner) |
| closed loop | u at the ph1e fall, its own decisions, from zero state | closed_loop_peak_error_pct, the old figure |

**Forced model from zero state read 56 %.** On the transistor record of the run below at tt, the
forced model from zero state read x1 peaks of 871 mV against the transistors' 380 mV (56.4 %; 57.4 %
at ff_cold). The difference appeared in the first six cycles and stayed: in cycles 0 to 5 the
transistors' integrator 1 does not hold its charge (x1 moves by some 0.2 V in phase 2 and decays
back toward 0 V in phase 1 with a time constant near 30 ns, so x1 reads 0 to 12 mV at the sampling
instants while u = 0.5 and v = +1 should step it by -0.125 V a cycle), so the model integrated -0.65 V
that the transistors never did. A forced integrator 1 has no loop around it, so it keeps any
difference for good. Cause: the start-up of the transistors' integrator 1 after the supply ramp; the
closed loop hides it because the loop corrects its state. Which part of integrator 1 starts late
(OTA1's bias, its switched-capacitor common-mode feedback or its chopper, all of which start with the
first clock edge) was not run down. Fix: the forced model starts from the
transistors' sampled x1 and x2 at cycle 20 (as conv settles 20 cycles) and the peaks are compared
over cycles 20 to 199. A scratch check in Python on the same record, the model's equations one step
at a time from the transistors' state: the one-step error of x1 is 55 mV mean, 92 mV rms over
cycles 0 to 9 and 5 mV rms, under 0.3 mV mean, over each later stretch (10-49, 50-99, 100-198);
forced runs from cycle 6, 10, 20 and 30 read 17.8, 2.1, 3.0 and 0.7 % at tt and 5.1, 2.3, 2.8 and
2.1 % at ff_cold. The deck then got 20 start-up cycles before the 200 that the row compares: it runs
220 cycles, the tone's peak falls on cycle 20, and the forced model takes the transistors' x1 and x2
there, so the row's 200 cycles are whole.

**Alignment tests** (tests/test_agreement.py, on a made-up record of a model loop): the loop's own
record reads 0 % and no decision against dout; dout one cycle late or early reads 44.7 and 46.0 %
with 113 and 110 decisions against dout; x1 and x2 sampled a cycle late or early read 0 % (a shifted
record keeps its peak) but 110 and 113 decisions against dout; the comparator's sign reversed reads
190 decisions against dout (the forced x1 does not move); g_x1 and g_x2 swapped 14, and the u
weight swapped with either state weight fails as well. A record or trace that is missing, short,
garbled or lacks a column fails with an error, as does a forcing file that ends early or holds a
value other than 1 or 0.

**Runs.** `signoff sim signoff/gendualmod.toml agree --corner tt,ff_cold --samples 0 -j 2 --out
/tmp/hA/run1`, `... --corner ss_hot,ff_hot --samples 0 -j 2 --out /tmp/hA/run2` and `... --corner
ss_cold --samples 0 --out /tmp/hA/run3` (ota1 extracted, the other cells from their schematics):

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| int1_peak_error_pct, forced, cycles 20 to 199 (row model_agreement, max 10) | 3.03 | 1.96 | 3.25 | 1.05 | 2.75 |
| x1 peak, transistors / forced model (mV) | 379.5 / 391.4 | 423.5 / 431.9 | 392.3 / 405.4 | 356.9 / 360.7 | 333.8 / 343.2 |
| x1 rms difference, forced (mV) | 17.0 | 8.9 | 7.7 | 13.7 | 18.2 |
| decisions_against_dout (row model_decisions, max 0) | 0 | 0 | 0 | 0 | 0 |
| model decisions differing from dout at any margin | 3 | 2 | 0 | 1 | 0 |
| comparator input, model against transistors, rms difference (mV) | 0.08 | 0.15 | 0.38 | 0.70 | 0.24 |
| x2 peak error, model int2 on the transistors' x1 (%) | 0.28 | 3.04 | 1.08 | 1.04 | 0.96 |
| closed-loop model against the transistors, x1 peak error (the old figure, %) | 3.82 | 7.33 | 0.63 | 3.33 | 15.42 |
| closed-loop bits differing from dout, of 200 | 73 | 71 | 77 | 77 | 69 |
| transistor decisions against their own comparator input over 5 mV | 0 | 0 | 0 | 0 | 0 |
| forced_from_zero_peak_error_pct (%) | 56.44 | 52.95 | 56.42 | 54.29 | 57.35 |

The old figures, from the old bench on the same deck (`signoff sim signoff/gendualmod.toml agree
--corner tt,ff_cold --samples 0 -j 2 --out /tmp/hA/run0`, with .save extended only), were 3.82 % at
tt and 15.42 % at ff_cold, the same as the closed-loop figure above: the closed-loop model and the
transistors part in 69 to 77 of 200 decisions. Both rows are met at every corner run.
forced_from_zero_peak_error_pct was added after runs 1 and 2: its tt, ss_hot, ff_hot and ff_cold
figures, and ss_cold's, come from model/agree.py's compare() on those runs' records
(transistors/agree.dat) and model.params, which is what the bench does after its simulations. The
final code at tt (`signoff sim signoff/gendualmod.toml agree --corner tt --samples 0 --out
/tmp/hA/run4`) printed every tt figure above again, with forced_from_zero_peak_error_pct = 56.436.

### SNDR no higher than SNR (model/measure.py)

**Fault.** measure.py took the noise as the mean of the counted bins times the band's bins, so the
bins under DC, the signal and (for SNR) the harmonics were filled with the band's mean. A shaped
spectrum rises across the band, so the harmonics' bins (bins 134 to 603 of 1024) hold less than the
mean: SNR counted them at the mean and SNDR as they are, and SNDR read above SNR. On a synthetic
stream (tests/test_measure.py: a -6 dBFS tone plus second-order-shaped noise of 1.25e-9 V^2 in band,
SNR 80.00 dB by construction) the old code read SNR 79.74 and SNDR 79.94 dB.

**Fix.** The noise is the band's noise bins as they are; the bins under DC, the signal and each
harmonic are filled with the mean of as many noise bins on either side. SNDR adds what each
harmonic's bins hold above their fill, so SNDR is never above SNR. The same stream now reads 79.99
and 79.98 dB; with a third harmonic of equal power (SNDR 76.99 dB by construction) it reads 79.99
and 76.97 dB. The shaped noise is a comb of components on every fourth bin with random phases, so
the window's spread of one component never overlaps the next and the in-band power is exact; a
Gaussian shaped sequence scatters by 0.3 dB from seed to seed, too much for a known answer.

The harmonics' bins are filled for SNR rather than left out: leaving 56 of 1025 bins out reads 0.2
dB high on white noise, which failed three of the existing tests (test_known_snr,
test_factor_of_two_in_noise, test_harmonic_counts_for_sndr_only) at seed 3; with the fill every
existing measure test passes unchanged. On shaped noise alone the harmonics' bins hold about 1 % of
the in-band noise.

**Runs.** `signoff sim signoff/gendualmod.toml model --corner tt --samples 0 --at rate=0,1 -j 2 --out
/tmp/hA/m1`, then the old and the new measure.py on the same four bit streams of that run (bits.txt
with g, bits_g0.txt with g = 0):

| tt | old SNR / SNDR (dB) | new SNR / SNDR (dB) |
|---|---|---|
| slow (rate 0), g | 85.85 / 85.68 | 85.90 / 85.66 |
| slow (rate 0), g = 0 | 83.43 / 83.59 | 83.64 / 83.61 |
| fast (rate 1), g | 85.76 / 85.72 | 85.86 / 85.71 |
| fast (rate 1), g = 0 | 83.73 / 83.87 | 83.93 / 83.89 |

The bench printed snr_db 85.897 and 85.865, sndr_db 85.656 and 85.714 (rows snr and sndr_stretch
met). The old code read SNDR above SNR on both g = 0 streams, by 0.14 to 0.16 dB; the new reads SNR
0.05 to 0.21 dB higher than the old and SNDR within 0.02 dB of the old, never above SNR. The
sign-off run of the other corners (SNR 85.2 to 86.7, SNDR 85.1 to 86.6 dB with the old code) was
not run again.

### What was not run

The agree bench ran at every corner, without mismatch samples (the rows have none); the model bench
at tt only. doc/model-records.md and the datasheet's model tables were not made again with the new
measure.py.

## Whole-modulator decks: strobe breakpoints, device bypass, decisions against the input

Every run here was on this machine beside other runs, one ngspice thread each, at most two at once, with
the cells of commit 7976f08 (ota1 from its merged extracted netlist). Scratch decks are copies of the
run.sp that `signoff sim` composed, with a shorter `.tran`, `rusage all` after `run` and the vectors
named below saved, run with `/usr/bin/time ngspice -b run.sp` in a folder whose `.spiceinit` holds
`set ngbehavior=hsa`; they are not committed. CPU seconds (user plus sys) move by 10 % or so with the
load; Newton iterations and time points repeat exactly.

### Comparator decisions resolved (W4)

**Symptom.** The first agree deck at the default tolerances decided against 47 to 65 mV comparator
inputs in 5 of 200 cycles (design notes, Model). agree.sp then ran at reltol 1e-4; conv, startup, power,
overload and rate_step kept the defaults.

**What the default decks did.** A scratch copy of the agree deck at the default reltol (tt, 200 cycles,
saving phc, xdut.sump and xdut.sumn) stepped in cycle 88 from 0.45 to 1.0 ns after clk began to fall,
across the clock generator's edge, ph1e, the strobe and the start of the regeneration, and the
comparator decided +1 on -2.4 to -2.9 mV; it took 11 time points in the 1.5 ns around that strobe
against 34 in a typical cycle. Four more strobes lay inside steps of 382 to 500 ps. No decision went
against an input over 5 mV in that run, nor in conv at tt or ss_hot (vin = 0.5, 200 cycles each): the
hazard is there, but these runs of the current circuit show no wrong decision over 5 mV.

**Cause.** The StrongARM's internal nodes hold a few fF, so their charge is under the truncation test's
floor, and one step longer than the regeneration time constant (some 50 ps) can reverse the sign of the
small difference that the regeneration grows.

**Fix.** benches/strobe_breaks.inc: three PULSE sources, each into its own 1 kohm resistor and driving
nothing in the IP, put twelve solver breakpoints 0.1 ns apart from 0.5 to 1.6 ns after each clk falling
edge starts (the deck sets `tfall`, its first fall). The strobe (phc through half the supply) comes
0.90 ns (ff_hot), 0.93 (ff_cold), 1.02 (tt), 1.12 (ss_hot) and 1.21 ns (ss_cold) after that start, and
the comparator's outputs reach 90 % of the supply 0.22 to 0.58 ns later with 10 to 95 mV inputs
(8-cycle scratch copies of conv at each corner at reltol 1e-4). After each breakpoint ngspice restarts
at order 1 with a tenth of the step, so every step over the strobe stays at 53 ps or under. conv,
startup, power, overload and agree include it. rate_step's clock is a generated PWL, so
tools/clock_pwl.py now also writes the three sources for each segment, on its period and for its number
of cycles (PULSE's eighth argument), into benches/rate_step_clock.inc. idle.sp runs no clock.

Largest solver step over phc's 20 to 80 % rise and the 0.5 ns after it, and time points in the 1.5 ns
around the strobe:

| run | cycles | largest step (ps) | points, fewest / median |
|---|---|---|---|
| agree stimulus, default reltol, bypass, tt (scratch) | 200 | 554 | 11 / 34 |
| agree stimulus, default reltol, bypass and the breakpoints, tt (scratch) | 200 | 53 | 65 / 71 |
| agree stimulus, reltol 1e-4 and bypass (the old agree deck), tt (scratch) | 200 | 69 | 80 / 92 |
| conv, old deck, tt, vin = 0.5 (`signoff sim`, run1) | 200 | 110 | 28 / 32 |
| conv, old deck, ss_hot, vin = 0.5 (scratch) | 200 | 134 | 25 / 26 |
| conv, breakpoints and bypass, tt, vin = 0.5 (`signoff sim`, run2) | 200 | 53 | 65 / 70 |
| conv, breakpoints and bypass, ff_cold, vin = 0.5 (`signoff sim`, run6) | 200 | 53 | 71 / 76 |
| rate_step, new include, tt, 20 fast and 6 slow cycles (scratch) | 26 | 52 | 65 / 70 |
| overload, new deck, tt, first 30 cycles (scratch) | 30 | 53 | 67 / 71 |

### Device bypass let the strobe latch jump

**Symptom.** conv at ss_hot, vin = 0.5, with the strobe breakpoints and device bypass (`signoff sim
signoff/gendualmod.toml conv --corner ss_hot --samples 0 --at vin=0.5`, run3) had a runt on phc in cycle
9, 8.7 ns after clk rose: 1.19 V for about 0.2 ns, as phase 1 began. It lies before the counted window,
so no row saw it; in the window conv.py would have failed on two strobes in one cycle.

**Cause.** A 10.4-cycle scratch copy of that deck, saving the clock generator's nodes, repeats it: the
strobe latch z (cleared by ph1e, 0.076 to 0.078 ns after ph1e rises in every other cycle) fell 0.36 ns
before ph1e rose, in one 254 ps step in which neither its clear input nor its partner zb allowed it, so
zb rose while e1n was still high and cn = NAND(e1n, zb) pulsed phc. The same copy with breakpoints every
0.1 ns from 4.5 to 9.6 ns after each clk rise (steps of 48 ps or less there, 25 % more iterations)
jumped the same way; at reltol 1e-4 it did not, and at the default reltol with bypass=0 it did not.
ngspice's bypass reuses a device's last evaluation while its terminal voltages move less than reltol
times their size (1.7 mV here), and the latch resolved into the wrong state on those stale currents.

**What bypass did to x1.** Against a reference at reltol 1e-4 (28 cycles of conv at tt, vin = 0.5, same
decisions in all), the x1 samples read up to 2.3 mV off with bypass and 0.28 mV off without it, the
comparator inputs 5.3 and 0.57 mV. In the agree stimulus, which starts from zero state with OTA1's
outputs near the supply (x1p and x1n at 1.77 to 1.80 V around the fifth sampling instant), against a
12.8-cycle reference at reltol 1e-5: with bypass at the default reltol x1 is 9 to 14 mV off from the
fifth sampling instant on (with or without the breakpoints); without bypass 0.47 mV; with bypass at
reltol 1e-4, 0.26 mV. The earlier record of bypass (0.2 mV in x1) came from another deck and cells.

**Fix.** Every whole-modulator deck with a clock (conv, startup, power, overload, rate_step, agree) now
sets bypass=0. agree.sp runs at the default reltol with the strobe breakpoints in place of reltol 1e-4.

### conv prints the decisions against its comparator input

conv.sp saves phc, sump and sumn and writes phc and sumd = sump - sumn into conv.dat.
benches/post/conv.py takes each strobe (phc rising through vdd/2) in the 200 counted cycles, the
comparator input sumd at that instant, and the decision latched from it: dout at the first clk rising
edge after the strobe, where the bitstream takes it, which must come before the next strobe. It prints
decisions_against, the number of those cycles whose decision opposes an input over 5 mV, with
against_input_max_mv (the largest such input, 0 when none) and cmp_input_min_mv (the smallest input
magnitude). Other than 200 strobes in the window, a strobe without a clk edge after it, two strobes in
one cycle, dout between levels, a missing vector or an unparsed line fail the measurement. Project rows
conv_decisions (every corner, vin = -0.5, 0, 0.5, max 0) and conv_decisions_mismatch (5 samples, the
same inputs) are in signoff/gendualmod.toml; conv also prints x1_mean_mv, which mismatch moves, as for
conversion_mismatch. tests/test_conv.py: three planted decisions against 50 mV in the window count 3 and
one before it does not count; 4 mV against is not counted and 6 mV is, and the largest is the same in
either order; the input's sign reversed, the input read at the strobe's falling edge, and dout read
before the strobe each give 200; a flat strobe, an extra strobe, a missing vector and a garbled number
fail.

**The mismatch row against the comparator's own offset.** `signoff sim signoff/gendualmod.toml conv
--corner tt --samples 5 --at vin=0.5 -j 1 --out /tmp/hB/run8` (breakpoints, with bypass) read one
decision against 6.11 mV in sample 5, where every one of the 200 decisions changes sign between -6.38
and -6.11 mV: that sample's comparator offset is about -6.2 mV (mean + 3 sigma 9.0 mV at tt over 30
samples), and the decision is right for its circuit. conv.py therefore also prints cmp_threshold_mv, the
input at which the run's decisions change sign (the threshold that the fewest decisions contradict, the
middle one of a tie), and decisions_against_offset, the decisions against the input taken from that
threshold by over 5 mV. conv_decisions_mismatch reads decisions_against_offset; conv_decisions, on the
nominal circuit, reads decisions_against as before. Over the five samples the thresholds are -2.51,
+4.43, +2.01, -0.21 and -6.24 mV and decisions_against_offset is 0 in each (the post script run again
on run8's records). Decisions within 1.4 mV of the threshold fall either way (sample 3), since the
comparator's offset moves with its input common mode. Tests: a -6 mV threshold found within 0.3 mV with
no decision counted, two planted decisions against inputs over 8 mV counted, the threshold the same in
either input order and unmoved by one wrong decision far from it, and reversed decisions leaving 100 of
200 against.

### Checks on conv, vin = 0.5

    signoff sim signoff/gendualmod.toml conv --corner tt --samples 0 --at vin=0.5 --out /tmp/hB/run10
    signoff sim signoff/gendualmod.toml conv --corner ss_hot --samples 0 --at vin=0.5 --out /tmp/hB/run9

are the final decks (breakpoints, no bypass). run1 is the old deck with the new saved vectors (`signoff
sim` before any change, tt); the old ss_hot row is a scratch copy of the composed deck without the
breakpoints, its post script run by hand; run2, run3 and run6 had the breakpoints with bypass, and run7
is the recorded slow-mode run (`signoff sim benches/recorded.toml conv_slow --corner tt --at rate=0
--at vin=0.5`) with them.

| corner | deck | error | dout delay min / max (ns) | decisions against | smallest input (mV) | x1 peak (mV) |
|---|---|---|---|---|---|---|
| tt | old (run1) | 0.01 | 0.896 / 1.096 | 0 | 1.46 | 337.3 |
| tt | breakpoints, bypass (run2) | 0.01 | 0.891 / 1.122 | 0 | 1.04 | 409.1 |
| tt | final (run10) | 0.01 | 0.894 / 1.155 | 0 | 0.23 | 348.4 |
| ss_hot | old (scratch) | 0 | 1.108 / 1.368 | 0 | 0.32 | 414.0 |
| ss_hot | breakpoints, bypass (run3) | 0.01 | 1.097 / 1.536 | 0 | 1.09 | 419.9 |
| ss_hot | final (run9) | 0.01 | 1.100 / 1.437 | 0 | 1.02 | 337.0 |
| ff_cold | breakpoints, bypass (run6) | 0.01 | 0.722 / 0.978 | 0 | 0.46 | 348.8 |
| tt, slow mode | breakpoints, bypass (run7) | 0 | 0.895 / 1.208 | 0 | 0.06 | 373.4 |

Each deck gives its own bit sequence, which parts from another's after a few cycles as any two runs of a
one-bit loop do, so error, x1 peak and the latest dout change are figures of different sequences. The
latest dout change follows the input and the direction of the flip: 1.437 ns at ss_hot came with a
5.7 mV input, 1.536 ns in run3 with 1.75 mV; the dout window row allows 10 ns. Every final and
breakpoint run had 220 strobes, each one full (phc through 20, 50 and 80 % of the supply alike), except
run3's runt.

power and startup at tt: `signoff sim signoff/gendualmod.toml power --corner tt --samples 0 --at rate=1`
gives 465.7 uW with the breakpoints and bypass and 464.7 uW with the final deck (the datasheet's signoff
run: 465.8 uW); `signoff sim signoff/gendualmod.toml startup --corner tt --samples 0` gives 9 cycles
fast and 6 slow with either (datasheet: 9 / 6).

### Simulation cost of the decks (W8, deck side)

Where conv's cost goes, at tt, vin = 0.5, with the breakpoints and bypass: a 14.4-cycle scratch copy
stopped at fixed times in cycles 10 to 12 (`stop when time > T`, `rusage all`, `delete all`, `resume`),
averaged over the three cycles; clk rises at 0 and falls at 125 ns:

| window after clk rises (ns) | Newton iterations | accepted | rejected | what switches |
|---|---|---|---|---|
| 0 to 2 | 186 | 29 | 9 | clk rises, phase 2 ends |
| 2 to 5 | 201 | 35 | 14 | gap |
| 5 to 9 | 373 | 45 | 20 | phase 1 begins, chopper swaps, sampling capacitors charge |
| 9 to 20 | 66 | 16 | 2 | |
| 20 to 125 | 50 | 24 | 0 | quiet |
| 125 to 126 | 135 | 34 | 4 | clk falls, ph1e falls |
| 126 to 128 | 286 | 61 | 11 | strobe, regeneration, phase 1 ends |
| 128 to 131 | 80 | 15 | 4 | gap |
| 131 to 137 | 379 | 57 | 24 | phase 2 begins, DAC switches, OTA1 slews |
| 137 to 250 | 73 | 28 | 0 | quiet |
| cycle | 1829 | 345 | 88 | |

The quiet stretches take 7 % of the iterations, so the step cap has little to give; the switching
windows take 86 %, at 4.4 to 5.7 iterations an attempted point.

Attempts on 28-cycle scratch copies of conv at tt, vin = 0.5, against the reference at reltol 1e-4
(the same 28 decisions in all):

| deck | iterations a cycle | accepted | rejected | x1 off the reference, largest | kept |
|---|---|---|---|---|---|
| breakpoints, bypass | 1895 | 334.8 | 93.6 | 2.3 mV | no (bypass) |
| and maxstep 20 ns (`.tran 5n ... 0 20n`) | 1816 | 304.0 | 94.6 | 4.3 mV | no |
| and trtol = 10 | 1711 | 291.0 | 78.8 | 3.0 mV | no |
| and breakpoints at 5.5 to 6.1 ns after each clk edge, before phase 1 and 2 begin at tt | 1816 | 363.6 | 85.8 | 5.1 mV | no |
| breakpoints, no bypass (committed) | 1873 | 333.2 | 93.0 | 0.28 mV | yes |

maxstep, trtol and the extra breakpoints each save 4 to 10 % of the iterations by resolving less: x1
moves further from the reference. Breakpoints before the phase edges could not sit at every corner in
any case (phase 2 begins 5.3 to 9.6 ns after clk falls across the corners). Earlier attempts (design
notes, Whole modulator) covered chgtol, reltol, itl4, abstol, vntol and maxord.

**Old against new, side by side.** conv at tt, vin = 0.5, 28 cycles, both scratch copies at once:

| deck | Newton iterations a cycle | accepted | rejected | CPU s, 28 cycles | x1 off the reference | dout changes after clk falls (ns) |
|---|---|---|---|---|---|---|
| old (bypass, no breakpoints) | 1884 | 296.5 | 102.6 | 40.6 | 1.5 mV | 0.815 to 1.087 |
| new (breakpoints, no bypass) | 1873 | 333.2 | 93.0 | 55.9 | 0.28 mV | 0.814 to 1.098 |
| reference (reltol 1e-4, breakpoints, bypass; another session) | 3650 | 721.0 | 283.2 | 89.8 | | 0.814 to 1.097 |

The new deck takes 0.6 % fewer Newton iterations and 38 % more CPU time, since every device is evaluated
in every iteration. The agree deck, 200 cycles at tt, transistor run only:

| deck | Newton iterations a cycle | accepted | rejected | CPU s | x1 off a reltol 1e-5 run, first 12 samples |
|---|---|---|---|---|---|
| old (reltol 1e-4, bypass) | 3532 | 673.2 | 286.3 | 613.0 | 0.7 mV |
| new (default reltol, breakpoints, no bypass) | 1773 | 322.4 | 89.0 | 318.1 | 0.47 mV |

(each beside one other run, in two sessions). The two agree decks make the same decisions for 28 cycles
with x1 within 1.1 mV, then part; the new one's 200-cycle x1 peak reads 441 mV against 379 mV, a
statistic of a different bit sequence, which moves the agreement row's figure.

Scaled to one `.ci/run` (conv 157 and agree 60 of its 251 CPU-minutes): conv about +59 CPU-minutes, the
agree transistor runs at most -29, about +30 in all. This is an estimate from the runs above; no
`.ci/run` was made. The cost goes the wrong way for the budget: the choice here puts the decks'
correctness first. Keeping bypass in conv alone would keep its old cost with the strobe breakpoints
(1895 iterations and 40.0 s for 28 cycles), and leave the strobe latch's jump (one in the 2640 conv
cycles run here with bypass, none in the 440 without) and x1 errors of 2 to 14 mV; conv.py fails on a
runt strobe in the counted window (two strobes in one cycle), so such a jump would show, not pass.

## Cells' simulation cost and the integrators' own networks

The cost of the cells in the whole-modulator decks (review row W8) and the split of int1 and int2 into
network and integrator. Every figure names the command that made it. Runs marked "old"
are of commit 7976f08 (a copy of that tree with its built netlists), runs marked "new" are of the tree with the merged bias and the split integrators (commit 338da15);
both ran on this machine in one session. All runs are at tt; no other corner was run unless named.

### Repeated units as one kit device

The kit's MOS device takes `mult` with `m` (the xschem symbols write both), and its mismatch sigma
divides by sqrt(l·w·mult), so one instance stands for that many averaged units with one draw.

- **bias**: the 16 iref diode units MN0_0 to MN0_15 are one instance MN0 with mult 16. In each of the four
  p lines the unit-0 sinks are one instance with mult 2 (set 1) or 1 (set 2), and the three equal
  rate-switched units (switch plus sinks, nodes `*_u1` to `*_u3`) are one switch with mult 3 on node
  `*_us` and one sink with mult 6 (set 1) or 3 (set 2). 72 transistors become 33; the 8 capacitors stay.
  The schematic notes say which instance stands for which units.
- **cmp, dacsel, sw_boot, sw_ref, sw_sum, sw_tg_lvt**: no device repeats on the same nets; each is a
  single device, the switches with fingers (nf). Nothing to merge.
- **ota2** already uses mult for every repeated unit; **ota1** was not touched (its layout is not part of
  this work).
- **clkgen**: no parallel copies; its repeated structures are delay chains in series (below).
- The summer's 21 MIM units a side and the switches in spice/int1.spice, int2.spice and summer.spice are
  not merged: the units are linear capacitors that add no Newton iterations, and the summer's weight rows
  draw mismatch per unit.

**bias_check** (`signoff sim benches/recorded.toml bias_check --corner tt --out DIR`, old and new): every
figure equal to five digits, e.g. i_vbp1 2.4706 / 0.62501 uA fast / slow, ratio_vbp1 3.9529, ratio_vbn2
3.8744, i_supply 14.829 / 3.7585 uA.

### Cost of conv at tt, old and new side by side

Deck: the composed conv deck of `signoff sim signoff/gendualmod.toml conv --corner tt --samples 0 --at
vin=-0.5,0,0.5 -j 2 --out DIR` (run.sp and cells.spice of the vin = 0.5 folder; the new one from the
vin = -0.5 folder with `.param vin=0.5`, the only line that differs), with `.tran 5n {tramp + 28*period}
uic` and `rusage all` after `run`, run as `ngspice -b run.sp` in a scratch folder with the .spiceinit that
signoff writes (`set ngbehavior=hsa` and the rest). Old and new ran at the same time. Per cycle is the
total over 28; the 1 us supply ramp before the clock starts is included in both.

| figure | old | new | new / old |
|---|---|---|---|
| MOS devices in the modulator | 415 | 376 | 0.906 |
| MIM devices | 84 | 84 | 1 |
| circuit equations | 2282 | 2079 | 0.911 |
| Newton iterations, total | 52674 | 51975 | 0.987 |
| Newton iterations a cycle | 1881 | 1856 | 0.987 |
| time points a cycle (accepted, rejected) | 398.7 (296.1, 102.5) | 397.4 (295.4, 102.0) | 0.997 |
| transient analysis, s | 41.33 | 41.02 | 0.992 |
| of it device load, s | 27.18 | 26.97 | 0.992 |
| analysis s a cycle | 1.476 | 1.465 | 0.992 |

The bias cell's 39 fewer transistors save under 1 % of the time: the conv deck sets `bypass=1`, so
devices whose terminal voltages do not move are hardly evaluated, and the bias cell is static. A second
run of the same new deck beside another job read 42.78 s, so CPU time here is only good to a few percent;
the iteration and time-point counts repeat exactly.
Against the plan's cost budget of 528 Newton iterations a conv cycle, this deck stays at 1856, 3.5
times over; the cells' side alone does not close it.

**Where the cost is.** A scratch copy of the new deck with the clock generator replaced by pulse sources
(each phase through 50 ohm, 0.5 ns edges, at clkgen_timing's tt edge times) took 30865 iterations and
8543 time points (19.1 s) against 51975 and 11127 (41.0 s): about 41 % of the iterations and half the
time come from the clock generator. With 0.2 ns edges the sources took 32395 iterations, so edge speed is
not the cause. The likely cause is the clock generator's internal transitions: 48 nodes of its gates and
delay chains switch twice a cycle, the divider's at half that rate, and each transition costs the whole
circuit a few small steps.
A scratch copy with only the chopper divider replaced by sources took 53397 iterations (37.9 s): its 24
devices cost device load, not iterations. This is a scratch measurement outside the project; no ideal
source went into a deck.

### Leaner clock generator: tried, not taken

Scratch copies of clkgen with delay chains cut to two inverters of longer L (minimum W), tuned at tt to
the old edge times (`signoff sim benches/recorded.toml clkgen_timing --corner tt,ss_hot,ss_cold,ff_hot,
ff_cold -j 2 --out DIR` on a copy of the tree with the edited netlist, beside the same command on the unchanged cell):

| chains cut (scratch netlist) | conv iterations (28 cycles) | clkgen_timing at the five corners |
|---|---|---|
| none (as drawn) | 51975 | early-to-main 1.011 to 1.988 ns, gaps 3.33 to 6.64 ns |
| all: early-to-main 4 to 2 stages, gap 6 to 2, phc 4 to 2 | 46608 (0.897), at L 1.05 / 1.9 / 1.2, before tuning | at L 1.135 / 2.09 / 1.48: early-to-main 2.013 / 2.055 ns at ss_hot and 0.973 ns at ff_cold, outside the plan's 1 to 2 ns |
| gap 6 to 2 stages (L 2.09), phc 4 to 2 (L 1.48) | 49577 (0.954); 41.0 s against 42.8 s for the unchanged deck run beside it | early-to-main 1.013 to 1.995 ns, gaps 3.19 to 6.70 ns, phc falls 1.09 to 2.44 ns after ph2e rises, chop at least 3.67 ns from a sampling edge, no toggle error, idd 0.1 to 0.3 uA lower |

**Failure: two-stage early-to-main chains leave the 1 to 2 ns window.** Cause: with two stages of L 1.135
the early-to-main time spreads from 0.973 to 2.055 ns over the corners, with four stages of L 0.744 from
1.011 to 1.988 ns; the old chains already used the whole window, so any wider spread leaves it. Why the
longer devices spread more was not examined. Fix: none taken; the early-to-main chains stay at four
stages of L 0.744.

**Failure: with shorter gap and phc chains the solver flips clkgen's z latch in conv.** Cutting only the
gap and phc chains holds every clkgen_timing figure at the five corners (last row of the table) and saves
4.6 % of conv's iterations and 20 transistors. In the whole modulator it fails row dout_window at tt:
`signoff sim signoff/gendualmod.toml conv --corner tt --samples 0 --at vin=-0.5,0,0.5 -j 2` read
dout_delay_max_ns 131.0, 131.16 and 131.12 (limit 10; errors 0.01, 0, 0.01). dout moved about 5.8 ns
after clk rose, a strobe just before phase 1. Cause, from a scratch copy of the conv deck (vin = 0, 16 cycles)
saving clkgen's nodes: in one solver step of 0.3 to 0.44 ns, about 5 ns after clk rises, the z latch (z = NOR(ph1e, zb),
zb = NOR(a2d, z)) went from z = 1.8 V to 0 V with ph1e and a2d both at 0 V, so phc = NOT ph1e AND zb rose
before ph1e. With bypass off it still flipped; with the time step capped at 0.1 ns it held in every cycle.
That the step cap removes it points to the solver, not the circuit: the old chains switch many nodes
in that window and keep the steps short there. Fix: none; the change was reverted, and clkgen.sch is as it was. The latch's flip under
long steps is worth knowing for the whole-modulator decks: a step cap near phase 1 start, or a latch that
no long step can flip, would be needed before any clock generator with fewer edges there.

A clock generator that saves substantially needs fewer internal transitions a cycle, not fewer devices
alone, since the conv deck bypasses quiet devices. The delay chains hold 24 of the 48 nodes; cutting 12 of
them (first variant above) saved 10 % of the iterations.

### Conversion and the cells' benches at tt

`signoff sim signoff/gendualmod.toml conv --corner tt --samples 0 --at vin=-0.5,0,0.5 -j 2 --out DIR`:

| vin | error old / new | mean old / new | dout_delay_max_ns old / new | x1_peak_mv old / new |
|---|---|---|---|---|
| -0.5 | 0 / 0.01 | -0.50 / -0.51 | 1.2364 / 1.2372 | 409.58 / 333.91 |
| 0 | 0 / 0 | 0 / 0 | 1.1247 / 1.1226 | 325.59 / 325.54 |
| +0.5 | 0.01 / 0.01 | 0.51 / 0.51 | 1.0962 / 1.1120 | 337.27 / 337.05 |

Rows conversion_tt, conversion and dout_window are met in both (error at most 0.02, delay at most
10 ns). The -0.5 V run decides one of 200 bits differently: the new netlist's hierarchy and device count
change the solver's time steps, and a one-bit loop parts from there, which also moves its x1 peak.

| bench (command at tt) | old | new |
|---|---|---|
| clkgen_timing (`signoff sim benches/recorded.toml clkgen_timing --corner tt`) | cell unchanged | early_main 1.4034 / 1.4088 ns, gaps 4.6254 / 4.5932 ns, idd 32.547 / 8.1399 uA, no toggle error |
| cmp_offset (`signoff sim signoff/gendualmod.toml cmp_offset --corner tt --samples 0`) | offset 4.53e-8 mV, hysteresis 0.00532 mV | the same |
| summer (`... summer --corner tt --samples 0`) | weight error 0.0202 %, gain 0.98283 | the same |
| power (`... power --corner tt --samples 0 --at rate=0,1 -j 1`) | 465.76 uW fast, 124.9 uW slow | 465.85 uW fast, 124.9 uW slow |
| startup (`... startup --corner tt --samples 0 --at rate=0,1 -j 1`) | 6 cycles slow, 9 fast | 6 cycles slow, 9 fast |
| agree (`... agree --corner tt --samples 0`) | int1_peak_error_pct 3.8236, x1 peak 379.51 mV transistors, 394.6 model | 1.6563, 401.14 mV transistors, 394.6 model |
| ota2_ac, int1_g: in the next section | | |

In agree the transistors' x1 records of old and new part by about 0.5 V (one decision) at cycles 83, 148,
170 and 190 and join again a few cycles later; the new 401.14 mV peak is the sample at cycle 83. The
model's figure does not move. Row model_agreement (10 %) is met in both.

### int1 and int2 split into network and integrator

spice/int1_net.spice holds `int1_net`, integrator 1's switched-capacitor network (Cs1, Ci1, Cg, their
switches and wire loads) with the OTA's pins sump, sumn, outp and outn as ports; spice/int1.spice includes
it and holds `int1`, which wires the network to ota1 and keeps its ports. spice/int2_net.spice and
spice/int2.spice do the same for integrator 2 (`int2_net` takes only the phases it uses). Element for
element the networks are the old integrators' bodies, so spice/gendualmod.spice, int1_step.inc,
int1_g.sp and int2_check.sp are unchanged, and names such as `xdut.sump` and `xdut.xota.casp` still
exist.

benches/ota1_ac.sp, ota2_ac.sp and ota1_noise.sp now instantiate the network (`xnet`) with the loop break
(Vinj_p/n, or Vnoise and Vtie) between its summing nodes fbp, fbn and the OTA's inputs. The next stage
comes from the same files: in ota1_ac and ota1_noise x1 drives `int2_net` (`xload`), in ota2_ac x2 drives
`int1_net`, whose Cg branch is what samples x2; the loading network's summing nodes sit on vcmi, where its
OTA holds them in phase 2, and its outputs on vcm. ota2_ac therefore gained refp, refn (20 ohm, 200 pF)
and the decision lines held at v = +1 as in ota1_ac, switched to the hold phase with the other phases.
ota1_noise now holds every phase, refp, refn, the decision, vin and x2 as ota1_ac's AC runs do, and loads
x1 with the summer and int2's network (open switches in phase 2). No deck carries a copy of a network, so
benches/post/networks.py and tests/test_stability_networks.py are gone; nothing else imported networks.py
(model/bench.py does not).

The network's switches are now in the .noise run. Their noise is the model's kT/C term, so
benches/post/ota1_noise.py sets the devices under `xnet` apart: they count in the check that the device
densities add up to the total, and print as network_band_uv and network_white_nv, but not in
noise_band_uv, noise_white_nv, noise_band_unchopped_uv or the shares. tests/test_ota1_noise.py checks that
a network switch as loud as the cascode leaves the OTA figures unchanged, that both orders of a larger and
a smaller term come out apart, and that a record with only network noise fails.

**ota1_ac** (`signoff sim signoff/gendualmod.toml ota1_ac --corner tt --samples 0 --at rate=0,1 -j 2
--out DIR`; new with -j 1):

| figure | rate 0 old | rate 0 new | rate 1 old | rate 1 new |
|---|---|---|---|---|
| gain_db | 64.719 | 64.719 | 63.637 | 63.637 |
| ugf_mhz | 9.1728 | 9.1728 | 29.197 | 29.197 |
| pm_deg | 78.801 | 78.801 | 79.305 | 79.305 |
| hold_gain_db | 64.718 | 64.718 | 63.637 | 63.637 |
| hold_ugf_mhz | 12.955 | 12.955 | 41.437 | 41.437 |
| hold_pm_deg | 74.642 | 74.642 | 75.727 | 75.727 |
| i_supply_ua | 57.414 | 57.414 | 211.8 | 211.8 |
| cmfb_ac_v / cmfb_tran_v | 0.66698 / 0.66696 | 0.66698 / 0.66696 | 0.47861 / 0.47837 | 0.47861 / 0.47837 |
| vocm_ac_v / vocm_tran_v | 0.90599 / 0.91016 | 0.90599 / 0.91015 | 0.91851 / 0.92709 | 0.91851 / 0.9271 |

**ota2_ac** (same command with ota2_ac):

| figure | rate 0 old | rate 0 new | rate 1 old | rate 1 new |
|---|---|---|---|---|
| gain_db | 57.224 | 57.224 | 57.131 | 57.131 |
| ugf_mhz | 6.0645 | 6.0645 | 19.923 | 19.923 |
| pm_deg | 88.348 | 88.348 | 89.981 | 89.981 |
| hold_gain_db | 57.221 | 57.221 | 57.131 | 57.131 |
| hold_ugf_mhz | 6.9444 | 6.9444 | 22.922 | 22.922 |
| hold_pm_deg | 88.055 | 88.054 | 89.448 | 89.447 |
| i_supply_ua | 16.119 | 16.12 | 49.102 | 49.103 |
| vocm_tran_v (hold) | 0.91913 (0.91486) | 0.91906 (0.91481) | 0.91752 (0.91406) | 0.91751 (0.91405) |

The transient levels move by 0.1 mV or less; in ota2_ac x2 now drives int1's whole network, whose Cs1
also moves charge into vcmi each cycle.

**ota1_noise**, inside the model bench (`signoff sim signoff/gendualmod.toml model --corner tt --samples 0
--at rate=1 --out DIR`, figures from DIR/spec/model/tt_rate_1.0/command.log):

| figure | old | new |
|---|---|---|
| noise_band_uv | 1.44484 | 1.44422 |
| noise_band_unchopped_uv | 6.73909 | 6.73522 |
| noise_white_nv | 11.6122 | 11.6184 |
| network_band_uv | (not printed) | 0.0609 |
| network_white_nv | (not printed) | 1.311 |
| share folding sinks, band / white (%) | 56.07 / 52.99 | 56.07 / 52.94 |
| share input pair, band / white (%) | 21.71 / 21.34 | 21.71 / 21.32 |
| share loads, band / white (%) | 11.47 / 11.58 | 11.47 / 11.57 |
| share bench, band / white (%) | 2e-7 / 4e-5 | 0.019 / 0.089 |

The bench share (every device outside ota1, the bias cell and the network) grew with what the deck
now holds: the resistors of the phase, reference and input sources, and the switches of the summer and
of int2's network on x1. The network's own white density, 1.31 nV/sqrt(Hz), is 1.3 % of the OTA's in power.

The same model run: snr_db 85.756 old, 86.292 new; snr_g0_db 83.726 / 83.820; the block figures besides
noise moved by 0.3 % or less (tau_ns 2.6734 / 2.6651, settle_ns 65.574 / 65.417, g_ppm 197.78 / 197.94).
The SNR step is the spread of one seeded model run, not a change of the circuit: the model at the old
terms with only the new g swapped in reads 86.086 dB, with only the new sigma_ota_wide 86.459 dB, with each
other changed term 85.756 dB; seeds 2, 3 and 4 read 86.416, 86.182, 86.271 dB at the old terms and 86.019,
86.257, 86.397 dB at the new (scratch script calling model.run and measure.figures on both model.params).

### Planted faults on the network file

Cg's switches moved to spice/int1_net.spice, so tests/faults/cg_same_side.patch and cg_no_x2.patch now
patch that file, with the same change (Cg's top-plate switches to the same-side summing nodes; Cg's
sampling switches on vcm instead of x2) and their first lines unchanged. Both apply with `patch -p1
--dry-run` to a copy of the tree. On a copy with cg_same_side applied,
`signoff sim signoff/gendualmod.toml int1_g --corner tt --samples 0 --at rate=0,1 -j 2 --out DIR` reads
g_ppm -198.18 (rate 0) and -199.96 (rate 1): row resonator_g fails (100 to 300). The same command on the unpatched tree
reads 200.3 and 197.94 and meets it. On a copy with cg_no_x2 applied, the model bench
(`signoff sim signoff/gendualmod.toml model --corner tt --samples 0 --at rate=1 --out DIR`) reads g_ppm -1.02 and snr_db 83.539: row snr fails (at least 84),
with the g = 0 figure 83.820 beside it. In that run ota2_ugf_mhz reads 20.132 against 19.923, because
ota2_ac's x2 load is now int1's own network, whose Cg switches the patch moved off x2.

### What was not run

No corner but tt for conv, power, startup, agree, ota1_ac, ota2_ac, the model bench, summer, cmp_offset and
int1_g (clkgen_timing ran at all five only for the chain variants and the unchanged clkgen); no mismatch
samples; no `signoff run` and no `.ci/run`, so the CPU time of a whole CI run is not measured
here. `python3 -m pytest -q tests` passes.

## Runt strobes where ph1e clears the strobe latch

**Failure.** The first clean-clone CI run with the strobe breakpoints and no device bypass (commit 88db171 with
the model bench's cell list) failed conv at ss_hot and in mismatch sample 1 at tt with
"two strobes in one clock cycle": 19 to 70 extra phc pulses 6.1 to 8.8 ns after clk rose. A 10-cycle
scratch copy of the ss_hot deck, saving the clock generator's nodes, showed the strobe latch (z, zb)
change state within one 0.25 ns step while ph1e and both latch inputs were still low, so phc = not ph1e
and zb pulsed. Both latch states are solutions with its inputs low; a rejected long step across the ph1e
edge leaves the cleared state as the next Newton start. Fix: benches/strobe_breaks.inc also puts a
breakpoint every 0.35 ns from 3.2 to 11.6 ns after clk rises. 20-cycle scratch copies at ss_hot, ss_cold,
ff_cold and tt sample 1 then gave no runt (19 % more CPU on the 10-cycle copy), and the CI run of commit
33e5121 met every conv row. rate_step's generated clock include (tools/clock_pwl.py) now carries the same
breakpoints after each rising clock edge (commit d1da328); rate_step and overload were not run again.

## Simulation cost: what a clock generator alone could save

One clean-clone `.ci/run` of commit 33e5121 took 376.4 CPU-minutes here. Timed from each run folder of
its sign-off (first to last file written, 8 runs at once), the whole-modulator decks take most of it:
conv 236.2 minutes (30 runs), agree 49.5 (5), startup 14.3 (10); then cmp_offset 13.0, model 12.5 and
the cg_no_x2 fault's model runs 11.5, flow 7.3, ota1_step 5.7, power 5.5, summer 4.3, int1_g 4.1 and the
cg_same_side fault's 2.7, ota1_ac 1.9, ota2_ac 1.3 (370 in all).

Scratch copies of that run's conv deck (tt, vin = 0.5, run.sp and cells.spice of its run folder), cut to
28 cycles after the 1 us ramp, with `rusage all` after `run`, run as `/usr/bin/time ngspice -b run.sp`
with the .spiceinit that signoff writes, four at a time on this machine:

| scratch deck | Newton iterations | time points | CPU s (user) | against the deck as committed |
|---|---|---|---|---|
| as committed (strobe and ph1e breakpoints, no bypass) | 60851 | 14896 | 47.6 | |
| without the ph1e breakpoints | 60717 | 13048 | 47.9 | same 28 decisions |
| without any breakpoint | 59224 | 12107 | 45.4 | same decisions, x1 within 0.14 mV |
| with device bypass | 61349 | 14972 | 38.2 | same decisions, x1 up to 8.5 mV off |
| clkgen's 134 transistors replaced by pulse sources through 50 ohm at its tt edge times | 45960 | 13167 | 24.5 | |
| and without the ph1e breakpoints | 39108 | 10660 | 20.9 | |

The pulse sources are a measurement outside the project; no ideal source went into a deck. They bound
what any clock generator can save: at best 0.44 times the CPU of a whole-modulator cycle. Applied to
conv, agree and startup of that CI run (300 minutes), the run would take 132 + 76 = 208 CPU-minutes here,
against the 189 that 200 CPU-minutes at 1.55 s a cycle allow on this machine (200 x 1.463 / 1.55) and the
79 that 200 at 3.7 s a cycle allow. A leaner clock generator cannot meet the budget alone: the other half
of a cycle's cost is the comparator, dacsel (48 transistors with the vcm window), the switches and the
OTAs, and the rest of the sign-off (76 minutes) would also have to shrink by about a third. Device bypass
saves 20 % of a conv cycle, but x1 then reads up to 8.5 mV off, and it let the strobe latch jump before
(design notes, Runt strobes); it stays off.

**Leaner clock generator, third attempt: works at tt, not yet in the tree.** A clkgen with the same
ports, loads and drivers, on branch `leanclk` (commit ff87a24, notes in its doc/notes-leanclk.md): 88
transistors instead of 134, two res_high_po resistors and two MIM capacitors; each gap one RC (229 kohm
into 14 fF) read by one inverter, the main phase's fall one RC after its early phase, and a strobe with no
latch, phc = NOT NAND(a1n, clkb, ph2eb), which the clock level keeps low in the gap after phase 2. Outside
the unchanged chopper divider 26 internal nets switch instead of 46. Figures from that branch (each
command `signoff sim ... --samples 0`):

| figure | rule | old | new |
|---|---|---|---|
| early-to-main, five corners (clkgen_timing) | 1 to 2 ns | 1.01 to 1.99 | 1.13 to 1.68 |
| gaps, five corners | 3 to 8 ns | 3.33 to 6.64 | 3.79 to 6.99 |
| strobe after ph1e falls | 0 to 0.5 ns | 0.11 to 0.30 | 0.10 to 0.30 |
| clkgen current at 4 MHz, tt / ff_hot | (budget 15 uA) | 32.55 / 39.84 uA | 32.61 / 41.41 uA |
| cmp_decision margin, tt / ss_cold / ff_cold | | 6.57 / 5.67 / 6.06 | 7.12 / 6.56 / 6.89 |
| conv at tt, vin -0.5 / 0 / 0.5: error, dout_delay_max_ns, decisions_against | | | 0 / 0 / 0.01; 1.26 / 1.13 / 1.07; 0 |
| startup slow / fast cycles; power fast, tt | | 6 / 9; 468.77 uW | 6 / 9; 468.61 uW |
| 28-cycle conv copy at tt: iterations / time points / CPU s, old and new side by side | | 60851 / 14896 / 55.2 | 50767 / 12870 / 44.5 |

The new cell switches nothing in the gaps, so the solver crossed them in steps of about 1 ns and met
phase 2's edges with a long step while the comparator was strobed: without the ph1e breakpoints a scratch
copy at ss_hot decided against its input 3 times. Fix on the branch: the breakpoint group vbrk4 to vbrk9
follows clk falling (3.2 to 11.6 ns after it) instead of clk rising. The saving is 16.6 % of the
iterations and 19 to 31 % of the CPU of a conv cycle, so, by the bound above, the CI run would still be
about 300 CPU-minutes. Not run with it: conv beyond tt (and ss_hot at vin = 0.5), agree, overload and
rate_step, and no whole sign-off; so it is not merged, and tools/clock_pwl.py would need the moved group
too. The clock generator's current is set by its loads (C V f of 4.5 pF), not by this change.

## Integrator 1 in the top level: the chopper swap and the summer's load step

**Failure.** int1_g loaded x1 with a fixed capacitor and clocked integrator 1 from pulse sources, and
read g = +198 ppm at tt. In the modulator integrator 1 did not behave so. int1_g now runs integrator 1
as the top level loads and clocks it: the clock generator from clk through 50 ohm, dacsel on a decision
pattern (+1, -1, -1, -1) driven through 200 ohm, the summer with the comparator on its outputs,
int2's network (its summing nodes on vcmi in place of ota2's virtual ground), x2 held at +0.3 V for
four cycles and -0.3 V for four through 1 kohm with 10 pF, u = -0.5 V through 1 kohm with 10 pF, the
top level's wire loads, and ota1 extracted. A least-squares fit of eight steps of x1 against the
chopper state, v, x2, x1 and the chopper state times x2 (benches/post/int1_g.py) gives g, the loss of
x1 a cycle and the part of g that changes sign with the chopper state. On the old clock generator
(`signoff sim ... int1_g --corner tt --at rate=1`, a worktree of commit a943a81):

| deck | g (ppm) | loss (ppm a cycle) | chopper part of g (ppm) | fit residual (uV) |
|---|---|---|---|---|
| 16 measured cycles, reltol 1e-5, trapezoidal, 1 ns steps | -1303 | 25014 | +1494 | 1311 |
| 8 measured cycles, reltol 1e-4, Gear, 5 ns steps (as committed) | -899 | 33149 | -1067 | 1881 |

The specification's 84 dB rests on g near +200 ppm: with g = -1800 ppm an ideal loop reads 67.9 dB,
and a loss of 2 % a cycle alone takes it to 83.9 dB. The model took g and the leak from the fixed-load
benches, so the snr row read 85.4 dB and more.

**Cause.** chop swapped 0.48 to 1.16 ns after ph1 rose, just after the summer's bottom plates (Cx1 480
fF, Cx2 720 fF and Cu 60 fF a side, on a floating top plate) and int2's Cs2 were switched onto x1 and
x2. The charge they draw from x1 depends on x1, x2 and u, and it disturbs OTA1's output and, through
Ci1, its summing nodes. The swap then moves charge between the summing nodes through the input pair's
gate capacitance, in proportion to that disturbance and with a sign set by the swap's direction.

**Fix.** The chopper divider in clkgen is clocked by ph2 and ph2b in place of ph1 and ph1b, so chop and
chopb swap just after ph2 falls. By then ph2e has opened Cs1 and Cg from the summing nodes (1 to 2 ns
before ph2 falls), nothing switches on x1 until ph1 rises 3.3 to 6.6 ns later, and OTA1's summing nodes
are at rest. Devices and sizes are unchanged; only the divider's eight gate labels moved. The
benches that drive chop from a source (benches/int1_step.inc) swap it at the same place, 4 ns into
the period, after ph2 falls and before ph1 rises.

Hand estimate before the run: at rest the summing nodes differ by x1 / A, about 0.4 V / 1500 = 0.27 mV;
the swap moves about C_gs of the pair, some 0.1 pF, times that, 27 aC, against Ci1 x1 = 3.2 pC, a loss
of about 10 ppm. The swap itself ends 0.4 to 0.9 ns after ph2 falls with an edge of at most 0.8 ns, so
it is over at least 1.6 ns before ph1 rises at the shortest gap (3.3 ns at ff_cold).

Simulated with the new clock generator (int1_g as committed, `signoff sim ... --samples 0`):

| corner | g fast / slow (ppm) | loss fast / slow (ppm a cycle) | chopper part of g, fast / slow (ppm) |
|---|---|---|---|
| tt | 191.4 / 199.9 | -11.2 / -27.3 | -1.8 / 3.2 |
| ss_hot | 204.7 / 223.2 | -560.7 / 21.0 | -3.7 / -2.4 |
| ss_cold | 230.2 / 231.1 | 242.9 / 149.3 | 28.8 / 17.6 |
| ff_hot | 181.0 / 182.5 | 86.9 / 123.9 | 5.5 / 7.2 |
| ff_cold | 171.9 / 178.1 | 68.4 / 77.0 | -0.6 / 5.9 |

g is within the project's 100 to 300 ppm and the loss within +-1000 ppm at every corner and mode. The fit
residual is 2.9 to 46.5 uV, the largest at ss_cold. At ss_hot, fast, x1 gains 561 ppm a cycle rather than
losing charge; the run does not say where that comes from. The model takes it as a pole of 1.00056.

The chopper clock on the new divider (`signoff sim benches/recorded.toml clkgen_timing --corner C`,
benches/post/clkgen_timing.py now reads the chopper against ph2 falling), fast / slow where they differ:

| figure (ns) | hand | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| delay, ph2 falling to the chop/chopb crossing | 0.55 tt | 0.82 to 0.86 | 1.06 to 1.18 | 1.19 to 1.37 | 0.61 to 0.66 | 0.60 to 0.64 |
| edge start after ph2e falls, least | over 1 | 2.01 | 2.77 | 2.65 | 1.63 | 1.49 |
| edge end before ph1 or ph1e rises, least | 1.6 or more | 3.28 / 3.31 | 4.91 / 4.92 | 3.73 / 3.74 | 2.92 | 2.35 / 2.37 |
| chop/chopb skew | | 0.037 | 0.123 / 0.115 | 0.115 | 0.048 | 0.032 |
| slowest 10-90 % edge | | 0.57 | 0.72 | 0.81 | 0.45 | 0.43 |
| missed or extra toggles, fast, slow and after the supply ramp | 0 | 0 | 0 | 0 | 0 | 0 |
| clock generator current at 4 MHz (uA) | | 32.57 | 34.53 | 33.97 | 39.87 | 30.71 |

The delay is about 0.3 ns longer than the 0.48 to 1.16 ns that the divider took from ph1 rising; the
runs do not say which edge makes the difference.

**Rows and the model.** int1_g prints g_ppm, loss_ppm, g_chop_ppm, gain_b1, offset_mv, chop_mv and
residual_uv. Row resonator_g holds g to 100 to 300 ppm at every corner and mode, and the new row
int1_loss holds the loss to +-1000 ppm. A loss L moves the noise-transfer zeros off the unit circle and
lifts the in-band floor by about 2 theta L, theta = pi / (sqrt(3) 128) = 0.014 rad, against an in-band
NTF of about theta^2: at 1000 ppm the floor is a seventh of it. Runs of the ideal model with only pole1
changed (seed 1, noise off, scratch script) read 88.1, 88.7, 88.4, 88.8, 88.6 and 87.6 dB at 0, 250,
500, 1000, 2000 and 4000 ppm, so up to 1000 ppm the loss stays inside the seed's own scatter, while the
old circuit's 2.5 to 3.3 % is far outside. The model now takes pole1 from loss_ppm (model/params.py,
integrator_pole) and g from g_ppm of the same fit; integrator 1's gain error still comes from ota1_ac.
A chopper-state part of g alternates each cycle and would carry x2's content near fs/2 into the band;
the model has no such term, so it is printed and not held to a limit; it reads 28.8 ppm at most at
the five corners and 29.7 ppm at the crossings (doc/crossings.md).

**Deck settings.** Eight measured cycles after two start-up cycles: the fit has six unknowns, and x2's
eight-cycle pattern is orthogonal to everything that repeats every four cycles (the decisions, x1, the
chopper), so g comes from comparing the two halves. A part of the loss that changes sign with the
chopper cannot be told apart with four-cycle decisions, and is not fitted. Gear at reltol 1e-4 with 5 ns
steps, as the modulator decks use: at tt, fast, on the 16-cycle deck, trapezoidal integration read the
loss at 240 ppm with a 7.2 uV residual at both reltol 1e-4 and 1e-5, Gear -16 ppm (8.4 uV) at 1e-4 and
-20 ppm (1.3 uV) at 1e-5; g read 195.1, 195.2, 194.6 and 197.5 ppm. Gear's residual falls with the
tolerance and the trapezoidal one does not, so Gear is taken. One run takes about 130 s here against about
40 s for the old fixed-load deck, since the clock generator, summer and comparator run at reltol 1e-4
(rusage of the 16-cycle Gear deck: 75657 iterations, 14219 accepted time points, 190 s).

**Whole sign-off.** The clean-clone `.ci/run` of commit 60e40c2 on this machine failed after 2 h 52 min
(1170.1 CPU-minutes): gendualmod.toml ended SIGNOFF FAIL with 28 of 33 rows met and all three faults
caught, and ota1.toml ended SIGNOFF PASS. The machine ran about 3.4 times slower per Newton iteration than for the run
of 33e5121, and five conv runs (ss_cold at -0.5 and 0 V, ff_cold at all three inputs) and agree at
ff_cold hit signoff's 30-minute limit for one run. A 28-cycle copy of conv at tt took 61496 Newton
iterations on the new clock generator against 62094 on the old one, side by side, so the change does not
make conv slower. In the runs that finished, every row was met:
- conversion error at most 0.01;
- settling 90.1 / 286.1 ns at ss_hot;
- fold branch 83.1 mV or more;
- start-up 12 cycles or fewer;
- power 468.8 / 125.4 uW;
- SNR 85.1 to 86.9 dB and SNDR 84.9 to 86.8 dB at every corner and mode;
- agreement 0.98 to 2.08 % at tt, ss_hot, ss_cold and ff_hot;
- g 191.0 to 192.9 ppm over the five mismatch samples.

The cg_same_side fault read g = -171 to -244 ppm at every corner, so it is caught.

## Integrator-1 settling at the loop's largest step

**The case.** The step of x1 in phase 2 is b1 (u - v) = 0.25 (u - v) V. Within full scale (|u| <= 1 V)
it is largest, -0.5 V, with u at full scale and v of the other sign. The ideal loop of the architecture's
equations (g = 2e-4, a Python run of the difference equations over 2000 cycles, not committed) keeps its
200-cycle mean within 0.02 of the input up to u = -0.99 V. It steps x1 by -0.450 V at u = -0.8 V, -0.475
V at -0.9 V and -0.4975 V at -0.99 V; at exactly -1 V it decides -1 in every cycle and makes no step.
ota1_step steps u = -0.5 V, v = +1 (-0.375 V), so its rows did not see the larger steps.
benches/ota1_step_fs.sp runs the same circuit, loads and phases (int1_step.inc) with the input moved to u
= -1 V and the decisions v = -1 in cycles 1 to 6, where u - v = 0 leaves x1 at 0, and v = +1 in cycle 7.
Rows ota1_settle_fast_full_scale (100 ns) and ota1_settle_slow_full_scale (400 ns) hold it at every
corner.

**Hand estimate, ss_hot, fast.** The bottom plate of Cs1 moves 1.0 V a side (0.4 to 1.4 V), in two
halves of 0.5 V through the vcm window. OTA1 must put Cs1 x 1.0 V = 2 pC a side onto Ci1. A folded
cascode slews at half its tail a side, about 36 uA at ss_hot (78 uA at tt), so slewing takes about 56 ns.
The error left at the end of slewing, about 0.17 V, then decays to 50 uV (0.01 % of 0.5 V) in ln(3400) =
8.1 time constants of 5.35 ns, 43 ns. Sum: 99 ns. For the -0.375 V step (1.5 pC) the same sum gives 85 ns.

| ss_hot, fast, extracted ota1 | hand | simulated |
|---|---|---|
| settling, x1 by -0.5 V | 99 ns | 106.2 ns |
| settling, x1 by -0.375 V | 85 ns | 90.1 ns (CI run of 60e40c2) |
| slew of x1 (differential) | | 23.8 V/us |
| time constant of the last approach | 5.35 ns | 5.35 ns |

The record shows where the time goes. x1 first moves 414 mV against the step as the input half kicks the
summing node, slews back at 21 V/us, moves again to +600 mV when the reference half arrives 16.2 ns into
phase 2, slews to -0.33 V by 60 ns, and then settles linearly. The vcm window does not idle OTA1 at this
step: the summing node is still 330 mV off when the reference half arrives.

**The fault shown.** `signoff sim signoff/gendualmod.toml ota1_step_fs --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at rate=0,1` at commit 5fbb9a0, extracted ota1:

| corner | settle, fast (ns) | settle, slow (ns) | fold, fast / slow (mV) |
|---|---|---|---|
| tt | 80.2 | 279.6 | 94.4 / 173.1 |
| ss_hot | **106.2** | 347.5 | 90.2 / 155.9 |
| ss_cold | 94.6 | 331.1 | 98.2 / 140.9 |
| ff_hot | 70.8 | 241.4 | 120.8 / 225.7 |
| ff_cold | 63.5 | 235.7 | 126.2 / 203.4 |

Row ota1_settle_fast_full_scale is missed at ss_hot; the slow row is met everywhere.

**Attempts.** Scratch copies of the cells, `signoff sim signoff/gendualmod.toml ota1_step_fs ota1_step
--schematic --corner ss_hot --samples 0 --at rate=1` (the schematic ota1, since unit changes would need a
new layout first); power from `signoff sim ... power --schematic --corner tt --at rate=1`. The schematic
reads 106.7 ns (fs) and 92.0 ns (-0.375 V) at ss_hot, and a fold of 68.3 / 69.6 mV, against 106.2 /
90.1 ns and 90.2 / 83.1 mV extracted.

| attempt (schematic, ss_hot, fast) | settle fs / -0.375 V (ns) | fold fs / -0.375 V (mV) | other |
|---|---|---|---|
| as committed | 106.7 / 92.0 | 68.3 / 69.6 | power 467.5 uW at tt (schematic) |
| 1a. bias set 1 +8 % (vbp1 and vbnc1 reference pfets W 1 to 0.926) | 102.8 / 88.3 | 80.4 / 78.1 | power **486.8 uW** at tt |
| 1b. bias set 1 +16 % (W 0.862) | 98.6 / 85.9 | 93.0 / 86.5 | power about 506 uW by the same slope, over 500 |
| 2a. tail 36 units, loads 14 + 7 CMFB (equal power: 186 against 190 uA) | 96.5 / 77.6 | **37.1 / 48.8** | gain 61.9 dB, PM 81.9 deg at ss_hot |
| 2b. tail 34, loads 15 + 7 | 101.7 / 85.4 | **45.4 / 52.3** | |
| 3. 2a with the vcm-window capacitor 9 um (7.5 um) | 97.0 / 82.1 | 94.8 / 68.9 | x1 **rings through its final value** in slow mode at every corner and at ff_cold in fast mode: 10 of 20 ota1_step and ota1_step_fs runs give no figure |

- Current: each 8 % of bias set 1 gains about 4 ns. The 500 uW row leaves 31 uW at tt, about 9 %; meeting
  100 ns at ss_hot with a 5 % margin would need about 25 %.
- Tail for load current: the slew current is half the tail, and the load current bounds the tail from
  above, since the rising side's n cascode carries the load current less half the tail while OTA1 slews.
  Trading load for tail starves that cascode, and the fold branch falls under 75 mV. The fold minimum
  comes when the reference half arrives (17 to 19 ns into phase 2), not at phase 2's first kick.
- The longer window lets the summing node recover before the reference half arrives, which restores the
  fold branch, but the trade leaves the linear approach underdamped in slow mode and at ff_cold, where
  ota1_step's time-constant fit refuses the record. No attempt is kept: the cells are as committed.

**What is left after the sizes.** With this class-A OTA1 the step needs either about 25 % more current
than the power row allows, or a slew enhancement that conducts only while the summing nodes are far apart
(the plan's "phase-2-timed boost or another enhancement"). The three attempts above are sizes of one
topology, so they do not show that no design within the plan's budgets meets the row: the hand estimate
bounds only the class-A OTA1.

**Attempt 4: a phase-2-timed boost (schematic, scratch; not in the tree).** A scratch copy of ota1's
schematic netlist (build/xschem/ota1.spice of commit 828ce1d, edited by a script outside the project)
adds, inside ota1 and on its existing ports:

- a timer: a MIM unit of 6 x 6 um precharged to vdd outside phase 2 (pfet W 0.42, gate ph2) and
  discharged in phase 2 by one vbn unit (nfet L 6 W 1 through an nfet switch on ph2), so it runs about
  four times longer in slow mode, where the unit current is a quarter;
- boost_b = NAND(ph2, timer node) and boost = NOT boost_b, minimum gates;
- 16 tail units (pfet L 2 W 1 on vbp) onto vtail through a pfet switch (W 2, gate boost_b), 16 sink units
  a side (nfet L 6 W 1 on vbn) onto each folding node through an nfet switch (W 2, gate boost), and 8 load
  units a side (pfet L 2 W 1 on vbp) onto each load node through a pfet switch.

While the boost is on, the tail is 48 units, each sink 56 and each load 32: the resting cascode current
(sink less half the tail) stays equal to the load, the slew current rises by half, and the starved side
keeps the 8 units that the fold branch has now. No boost device conducts once the timer has run out, so
none adds noise to the sampled charge, and the AC benches, which hold phase 2 with the timer run out,
see the OTA as before.

`signoff sim signoff/gendualmod.toml ota1_step_fs ota1_step --schematic --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at rate=0,1` on the scratch copy, and `power ota1_ac` at
tt, both modes (schematic ota1 in all; the as-committed schematic reads 106.7 / 92.0 ns at ss_hot, fast):

| timer MIM | full-scale step, fast, worst (ns) | -0.375 V step, fast, worst (ns) | slow, worst, fs / -0.375 V (ns) | fold branch, least, fast / slow (mV) | other |
|---|---|---|---|---|---|
| 7.5 um | 98.2 (ss_cold); 86.0 at ss_hot | 96.1 (ss_cold) | 287.9 / 297.9 | 108.7 / 126.6 | ff_cold fast: ota1_step gives no fit (4 samples in the band) |
| 6.75 um | 93.2 (ss_hot) | 91.7 (ss_cold) | 280.0 / 266.2 | 109.2 / 125.3 | ff_cold fast: ota1_step gives no fit |
| 6 um | **97.9 (ss_hot)**; 52.2 to 73.7 elsewhere | 86.7 (ss_cold) | 294.1 / 236.7 | 109.1 / 124.0 | power 485.3 uW fast and 130.3 uW slow at tt (schematic; 467.5 uW fast as committed); ota1_ac at tt: gain 63.6 / 64.6 dB, phase margin 81.3 / 80.4 deg fast / slow |

With a 6 um timer every run gives a figure and every settling and fold row holds on the schematic, the
full-scale row with 2 % to spare at ss_hot. The boost ending is what limits it: a probe of the 7.5 um
copy at ss_cold (x1, the timer, vbn1, vbp1, vtail and cmfb saved) shows vbn1 rising 25 mV when the
boost units switch in and falling back when they switch out, vbp1 moving 13 to 19 mV, and the CMFB node
moving from 0.35 to 0.23 V during the boost; when the boost ends during the linear approach, x1 takes a
0.9 mV step and then a tail of -0.1 mV that decays with about 20 ns, far longer than OTA1's 2.5 to 5 ns,
which points at the bias lines and the common-mode loop recovering. A longer timer therefore helps the
slow-slewing corner (ss_hot) and hurts the fast-settling ones (ss_cold, ff_cold). Boost units of small
gate area (L 2 W 0.42 sinks, L 0.5 W 0.42 tail and loads, to cut the charge they kick onto the bias
lines) made it worse: x1 rang through its final value at tt, ss_hot and ss_cold (up to -0.93 mV at
ss_hot), since their currents no longer matched the resting units and the common mode moved further.
Load boost units on the CMFB node instead of vbp changed little (93.3 / 101.1 ns at ss_cold).

On the same scratch copy with the 6 um timer (schematic ota1, `signoff sim ... --schematic --samples 0`):
int1_g reads g = 172.5 to 238.0 ppm and a loss of -159.6 to +115.3 ppm over the five corners and both
modes (the committed circuit: 171.9 to 231.1 and -560.7 to +242.9 ppm, extracted); the model bench
reads SNR 86.0 dB at tt and 85.6 dB at ss_hot, fast; conv at tt, vin = 0.5 V reads error 0.01, no
decision against the input and dout at most 1.25 ns after clk falls. That conv run took 744.2 s of user
CPU against 659.5 s for the committed schematic beside it, 12.8 % more a cycle (one timed pair; attempt 5
counts instructions instead and reads 8.1 %). Since conv, agree and startup are about three
quarters of a sign-off's CPU, the boost as tried would add about a tenth to the simulation-cost miss, the
bound past which a change that worsens a listed miss is left out. A sharper ending does not cut it: with
one more nfet (gate boost_b) that shorts the timer's discharge unit once the NAND trips, so the timer node
falls at once, the fast figures move by 1.1 ns or less against the 6 um copy's (full scale 97.9 ns at
ss_hot, -0.375 V step 85.6 ns at ss_cold), the slow ones by up to 24.5 ns (ota1_step at ff_cold, 148.1
against 172.6 ns), all inside their rows, and conv
at tt, +0.5 V took 649.4 s against 559.2 s for the committed schematic beside it (16.1 % more, again one
timed pair).

Not run on the boost: the extracted ota1 (it has no layout yet), mismatch, noise (.noise holds phase 2
with the timer run out, so the boost devices are off; their leakage was not looked at), the model
beyond tt and ss_hot, and the whole-modulator decks beyond that one conv run. The boost is not in the tree: ota1's layout (layout/ota1.tcl) would need the
64 boost units (five devices with mult), their five switches, the timer's three devices and MIM and the six gate devices, and every row would need to run again on the
drawn cell, which did not fit in this session. The row stays in signoff/pending, printed as unmet with
106.2 ns; the boost, with a quieter ending (the bias lines and the CMFB node held through it), is the
design to draw next.


**Attempt 5: the boost drawn (not in the tree).** The boost of attempt 4 was entered in xschem/ota1.sch
and layout/ota1.tcl on the working tree of commit 61757de (not committed), built with `make netlists
layout extracted`, and passed `signoff run signoff/ota1.toml --only drc,lvs`. The rows were then run on
the extracted ota1 with `signoff sim signoff/gendualmod.toml ota1_step_fs ota1_step ota1_ac --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at rate=0,1`.

- Placement. In the first cut the timer and gate devices sat in rows at the bottom and top of the cell.
  tn then carried 91 fF of drawn wiring, 34 fF of it to bb and 31 fF to bo, so the timer ran twice as long
  as on the schematic. Settling did not finish inside phase 2 at several corners. With the timer and
  gates at the bottom beside CT and the p switches at the top, tn carried 32 fF, but bb carried 83 fF,
  13.8 fF of it to outn. The cell whose figures follow has every boost device in rows at the bottom beside CT:
  tn 38 fF, bb 35.5 fF and bo 21.3 fF, with no output node among their five largest couplings. CT
  shrinks from 6 to 4.5 um, so tn's charge matches the schematic's. The area grows from 15266 to 20812
  um2 (`signoff run signoff/ota1.toml --only drc,lvs`).
- The ending. A probe of x1's mean, vbn1, vbp1, cmfb, tn, bb and bo at tt, fast (ota1_step, extracted;
  8 load units a side on the cut with the p switches at the top, 12 on the cell that was run) shows the
  cause. As the boost units switch in, they go from triode to saturation and their channels give up
  charge to their gates: vbn1 rises about 30 mV and vbp1 falls about 20 mV. Every sink and load then runs off
  its ratio, and with 8 load units a side the output mean falls about 0.1 V during the boost. The CMFB
  drives only 8 of the 24 load units a side, so the mean recovers over the rest of phase 2 (0.82 V at 32
  ns, 0.91 V at 116 ns). On the drawn cell the differential image of that recovery, through its unequal
  parasitics, is a 0.1 to 0.2 mV tail on x1. That is several times the schematic's 0.03 mV, and it
  crosses the 0.01 % band of the -0.375 V step late. More load units in the boost lift the mean back
  (the schematic with 12 a side: full-scale step 91.2 ns at ss_hot, every run measured), so the drawn
  cell was run with 8, 12, 14 and 16 load units a side:

| extracted, fast | full-scale step, worst (ns) | -0.375 V step, worst (ns) | other |
|---|---|---|---|
| committed ota1 (CI run of 828ce1d) | 106.2 (ss_hot) | 90.1 (ss_hot); ss_cold 80.0 | |
| boost, 8 load units a side | 99.99 (ss_cold); ss_hot 94.0 | **103.1** (ss_cold); ff_cold: no figure (x1 rings through its final value) | ota1_ac: output mean 19.7 mV from the AC operating point at ff_hot (bound 20) |
| 12 | 93.6 (ss_cold); ss_hot 90.1 | **100.4** (ss_cold); tt 86.7 | ota1_ac not run |
| 14 | 93.0 (ff_hot); ss_hot 86.0 | 97.1 (ss_cold); tt 77.4 | ota1_ac gives no figure at ss_hot and ff_hot, fast: the mean sits 21.6 and 27.4 mV above the AC operating point (bound 20 mV) |
| 16 | ff_hot: no figure (rings); ss_hot 86.1 | 95.2 (ss_cold) | ota1_ac not run |

  Slow mode gave a figure in every run with 12 and 14 (worst 305.7 ns). With 14 load units, every other
  bench was also run on the extracted cell. ota1_step's five mismatch samples at tt read 71.5 to
  82.6 ns. int1_g (five corners, both modes) read g 173.1 to 241.7 ppm and a loss of -959.1 (ss_hot,
  fast) to +679.4 ppm, against the committed -560.7 to +242.9 and a row of +/-1000. The model read SNR
  86.0 dB at ss_hot and 87.1 dB at ss_cold, fast. conv at ss_hot and ss_cold, +0.5 V, read error 0. agree
  at ff_cold read 8.09 % against the committed 4.31 % (row 10 %). power read 489.3 uW fast and 130.6 uW
  slow at tt. ota1_ac read a phase margin of 77.9 to 80.8 deg in the integration phase (the row's
  figure), as before.
- No count holds every row. The boost moves the worst settling from the full-scale step at ss_hot to
  the -0.375 V step at ss_cold, and it slows that step at most corners: tt 66.2 ns before, 73 to 95 ns
  with the boost. The load count trades the -0.375 V step against ota1_ac's level check. The boost is not
  taken and the cells are as committed.
- Variants on the schematic, same commands with `--schematic`, that did not reach the drawing. Each is
  an edit, by a script outside the project, of build/xschem/ota1.spice:
  - Timers ending as ramps, the switches in series with clock-gated ones and no gates. Full-scale step
    94.2 ns at ss_hot, but ff_hot, slow: no figure (x1 overshoots 2.8 mV as the boost fades).
  - Timers kicked up by ph2 and down by ph2b through a MIM, with no gates (12 devices). 6, 7 and 8 um
    all give no figure somewhere at ff_hot. The kick lifts tn by 1.6 V at phase 2's start, and at
    phase 2's end the same coupling pulls tn below ground and tp above vdd until junctions and the
    timer devices conduct. That means gate stress and forward-biased junctions, so it was not pursued
    (not simulated further).
  - The same with boost units of small gate area (nfet W 0.42 L 2.52, pfet W 0.42 L 0.84). No figure at
    more corners.
  - Timers as long-channel resistors (nfet L 20, pfet L 5). ngspice stops with "timestep too small" at
    ss_hot, at ss_cold and in one tt run.
  - MIMs from bb to vbn (5.5 and 7 um) and from bo to vbp (4.5 and 5.5 um) against the gates' charge. Full-scale step
    108.1 and 110.3 ns at ss_hot, and ota1_ac's level check fails at three and at seven of its ten points.
  - A half boost (8 tail units, 8 sink units and 4 or 6 load units a side). ota1_ac holds, but the
    full-scale step reads 101.9 and 98.9 ns at ss_hot on the schematic.
- CPU. Timing one run beside another on this machine scatters too widely to judge a tenth: the same
  pair (ramp-ended timers against the committed schematic) read 8.9, 13.4 and 19.0 % more user CPU in
  three side-by-side runs. So the cost was counted with valgrind's callgrind (instructions, deterministic)
  on conv at tt, +0.5 V, the 1 us ramp and 10.4 cycles. With schematic cells, the committed circuit
  takes 129.39e9 instructions, attempt 4's boost 8.1 % more, the ramp-ended timers 7.8 % and the kicked
  timers 3.3 %. With the extracted ota1, the committed cell takes 130.54e9 and the drawn boost (14 load
  units) 6.3 % more. The 12.8 % of attempt 4 was one timed pair. ngspice's rusage on a 40-cycle copy
  of the same deck gives the ramp-ended timers 88699 iterations and 17558 accepted time points against
  the committed 87558 and 17648, so their cost lies in evaluating the added devices, not in more steps.
  By this count the drawn boost would stay inside the tenth by which a change may worsen the
  simulation-cost miss (conv, agree and startup are about three quarters of a sign-off's CPU); the rows
  above are what keep it out.

A larger CMFB share of the loads, with attempt 4's boost (schematic, same commands): 12 fixed and 12
CMFB load units a side, or 8 and 16, in place of 16 and 8. ota1_ac's levels then lie within 10 mV of the
AC operating point at every corner and mode, but the full-scale step at ss_hot, fast, reads 104.6 and
106.6 ns against the 98.0 ns of 16 and 8. Not taken.

What is left: a boost that does not move the bias lines. One candidate is sink and load boosts mirrored
locally from the boost tail current through their own diode, so that vbn1 and vbp1 carry no switched
gate charge. It was not simulated. The row stays in signoff/pending, printed as unmet with 106.2 ns.

**Whole sign-off of commit 5e32458.** The clean-clone `.ci/run` (HOME empty, CI=true) ran on a machine
where the first landing's conv deck took 3.38 s a cycle beside it. Every figure that finished equals the
run of 60e40c2's, and the new ota1_step_fs gives the figures above. Its conv runs took 26 to 29 minutes each
(1559 to 1760 s at the other corners). The three at ff_cold, tt sample 4 at -0.5 V and tt sample 1 at +0.5
V passed signoff's 30-minute time-out, and so did four of the five agree commands, whose transistor runs
alone took 25 to 28 minutes before their block runs. Commit 970ae02 gives conv and agree a 60-minute
time-out; the decks and rows are unchanged. The run took 3 h 16 min and 1291.3 CPU-minutes. The five
conv points, rerun after it (ff_cold through `signoff sim` at 970ae02; the two samples as their run
folders' own decks, with benches/post/conv.py given SIGNOFF_VIN and SIGNOFF_VDD by hand), read error 0,
dout at most 1.24 ns after clk falls and no decision against the input: ff_cold -0.5 / 0 / +0.5 V 0.97 /
0.90 / 0.94 ns, sample 4 at -0.5 V 1.24 ns, sample 1 at +0.5 V 1.17 ns. The agreement row read 1.58 % at
ss_hot, the one agree command that finished; agree at ff_cold, rerun through `signoff sim` at 970ae02,
read 4.31 % with no model decision against dout. Agree at tt, ss_cold and ff_hot was not rerun.

## Whole sign-off of commit 828ce1d

A clean-clone `.ci/run` of commit 828ce1d (`env -i` with HOME empty and CI=true, `/usr/bin/time -v bash
.ci/run`, 8 cores) passed in 1 h 18 min 40 s: 30009.3 s user and 182.7 s sys, 503.2 CPU-minutes. `make
test` passed 402 tests; gendualmod.toml ended SIGNOFF OPEN with 34 of 35 rows met (the open one is
ota1_settle_fast_full_scale, 106.2 ns at ss_hot, on the pending list) and its three faults caught;
ota1.toml ended SIGNOFF PASS. Every conv and agree run finished, the longest conv run in 11.6 minutes and
the longest agree transistor run (ff_cold) in 16.2 minutes, well inside the 60-minute time-out. The first
landing's conv deck, run beside it as `ngspice -b run.sp` in a copy of its run folder, took 412.2 s of CPU
for 224.4 cycles (1.837 s a cycle), so this machine ran 1.84 times faster than for the run of 5e32458.
The figures that the README and datasheet quoted from the run of 60e40c2 (settling, fold branch,
start-up, g, loss, SNR, SNDR, agreement at tt) are repeated to their printed digits. Of the conv points
rerun by hand after 5e32458, ff_cold repeats (0.97 / 0.90 / 0.94 ns), while the two mismatch samples read
1.22 ns (sample 4, -0.5 V) and 1.11 ns (sample 1, +0.5 V) here against 1.24 and 1.17 ns then; the cause of
that difference was not looked into. The rows that had lacked points read: model agreement 2.08 % (tt), 1.58 % (ss_hot), 1.69 %
(ss_cold), 0.98 % (ff_hot) and 4.31 % (ff_cold), no model decision against dout at any corner; conv
error at most 0.01, dout at most 1.82 ns after clk falls (ss_cold, vin = -0.5 V; 3.01 ns in the run of
33e5121, before the chopper moved to phase 2) and no decision against the comparator input.

Before that run, on the idle machine, `signoff sim signoff/gendualmod.toml conv --corner tt --samples 0
--at vin=0.5` took 633.7 s of user CPU beside the same command on the first landing's tree (505.0 s):
this modulator's conv costs about 1.25 times the first landing's a cycle. A 28.4-cycle copy of it took
56 s alone and 62 to 73 s each with eight copies at once, so running eight at a time costs 10 to 30 %
more a run here.
