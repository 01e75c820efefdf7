# Whole-modulator decks: strobe breakpoints, device bypass, decisions against the input, cost

Every run here was on this machine beside other runs, one ngspice thread each, at most two at once, with
the cells of commit 7976f08 (ota1 from its merged extracted netlist). Scratch decks are copies of the
run.sp that `signoff sim` composed, with a shorter `.tran`, `rusage all` after `run` and the vectors
named below saved, run with `/usr/bin/time ngspice -b run.sp` in a folder whose `.spiceinit` holds
`set ngbehavior=hsa`; they are not committed. CPU seconds (user plus sys) move by 10 % or so with the
load; Newton iterations and time points repeat exactly.

## Comparator decisions resolved (W4)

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

## Device bypass let the strobe latch jump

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

## conv prints the decisions against its comparator input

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

## Checks on conv, vin = 0.5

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

## Simulation cost of the decks (W8, deck side)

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
