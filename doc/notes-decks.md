# Whole-modulator decks: strobe breakpoints, decisions against the input, cost

Every run here was on this machine beside other runs, one ngspice thread each, at most two at once, with
the cells of commit 7976f08 (ota1 from its merged extracted netlist). Scratch decks are copies of the
run.sp that `signoff sim` composed, with a shorter `.tran`, `rusage all` after `run` and the vectors
named below saved, run with `/usr/bin/time ngspice -b run.sp` in a folder with a `.spiceinit` holding
`set ngbehavior=hsa`; they are not committed. CPU seconds (user plus sys) move by 10 % or so with the
load; Newton iterations and time points repeat exactly.

## Comparator decisions resolved (W4)

**Symptom.** The first agree deck at the default tolerances decided against 47 to 65 mV comparator
inputs in 5 of 200 cycles (design notes, Model). agree.sp then ran at reltol 1e-4; conv, startup, power,
overload and rate_step kept the defaults.

**What the default decks do now.** A scratch copy of the agree deck at the default reltol (tt, 200
cycles, saving phc, xdut.sump and xdut.sumn) stepped in cycle 88 from 0.45 to 1.0 ns after clk began to
fall, across the clock generator's edge, ph1e, the strobe and the start of the regeneration, and the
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
startup, power and overload include it. rate_step's clock is a generated PWL, so tools/clock_pwl.py now
also writes the three sources for each segment, on its period and for its number of cycles (PULSE's
eighth argument), into benches/rate_step_clock.inc. idle.sp runs no clock.

agree.sp keeps reltol 1e-4 and gets no breakpoints. At reltol 1e-4 its steps over the strobe are 69 ps
at most (80 time points or more in the 1.5 ns around it), and the tolerance is needed for x1 anyway: the
run starts from zero state, and in its first cycles OTA1's outputs sit near the supply (x1p and x1n at
1.77 to 1.80 V around the fifth sampling instant). A 12.8-cycle scratch copy of the agree deck at reltol
1e-5 is the reference there: at 1e-4 the x1 samples agree with it within 0.3 mV (0.7 mV without the
breakpoints); at the default reltol, with or without them, they are 9 to 14 mV off from the fifth
sampling instant on. The difference arises in the last 35 ns before that instant, while x1p comes off
the rail, and stays until the bit sequences part (cycle 18). An agree deck at
the default reltol with the breakpoints would take 302 s against 613 s for 200 cycles at tt, but moves x1
by about 3 % of its 400 mV peak, which the agreement row reads.

Largest solver step over phc's 20 to 80 % rise and the 0.5 ns after it, and time points in the 1.5 ns
around the strobe:

| run | cycles | largest step (ps) | points, fewest / median |
|---|---|---|---|
| agree stimulus, default reltol, tt (scratch) | 200 | 554 | 11 / 34 |
| agree stimulus, default reltol and the breakpoints, tt (scratch) | 200 | 53 | 65 / 71 |
| agree stimulus, reltol 1e-4 (the agree deck), tt (scratch) | 200 | 69 | 80 / 92 |
| conv, old deck, tt, vin = 0.5 (`signoff sim`, run1) | 200 | 110 | 28 / 32 |
| conv, old deck, ss_hot, vin = 0.5 (scratch) | 200 | 134 | 25 / 26 |
| conv, new deck, tt, vin = 0.5 (`signoff sim`, run2) | 200 | 53 | 65 / 70 |
| rate_step, new include, tt, 20 fast and 6 slow cycles (scratch) | 26 | 52 | 65 / 70 |
| overload, new deck, tt, first 30 cycles (scratch) | 30 | 53 | 67 / 71 |

**Cost of the fix.** conv at tt, vin = 0.5, 28 cycles, the old and new scratch copies run side by side:

| deck | Newton iterations a cycle | accepted points a cycle | rejected a cycle | CPU s, 28 cycles |
|---|---|---|---|---|
| old | 1884 | 296.5 | 102.6 | 41.7 |
| new (strobe breakpoints) | 1895 | 334.8 | 93.6 | 40.0 |
| reltol 1e-4 and the breakpoints (reference) | 3650 | 721.0 | 283.2 | 89.8 (another session) |

The breakpoints add 38 accepted points a cycle (13 %), remove 9 rejected ones, and add 0.6 % to the
Newton iterations; reltol 1e-4 would cost 1.9 times the iterations. Both decks give the same 28
decisions; their x1 samples lie within 1.5 mV (old) and 2.3 mV (new) of the reference, their comparator
inputs within 3.6 and 5.3 mV, and their dout changes 0.815 to 1.087 and 0.815 to 1.094 ns after clk
falls against 0.814 to 1.097 ns.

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

A mismatch sample's comparator offset can lie over 5 mV (mean + 3 sigma 9.0 mV at tt over 30 samples).
Such a sample decides, correctly for its own circuit, against inputs between 5 mV and its offset, and
conv_decisions_mismatch would count them. The mismatch row was not run here.

## Checks on conv, vin = 0.5

    signoff sim signoff/gendualmod.toml conv --corner tt --samples 0 --at vin=0.5 --out /tmp/hB/run2
    signoff sim signoff/gendualmod.toml conv --corner ss_hot --samples 0 --at vin=0.5 --out /tmp/hB/run3

against the old deck with the same saved vectors (run1: `signoff sim` before the breakpoints, at tt; at
ss_hot a scratch copy of the composed deck without them, post script run by hand):

| corner | deck | error | dout delay min / max (ns) | decisions against | smallest input (mV) | x1 peak (mV) |
|---|---|---|---|---|---|---|
| tt | old | 0.01 | 0.896 / 1.096 | 0 | 1.46 | 337.3 |
| tt | new | 0.01 | 0.891 / 1.122 | 0 | 1.04 | 409.1 |
| ss_hot | old | 0 | 1.108 / 1.368 | 0 | 0.32 | 414.0 |
| ss_hot | new | 0.01 | 1.097 / 1.536 | 0 | 1.09 | 419.9 |

The two decks give bit sequences that part after a few cycles, as any two runs of a one-bit loop do, so
error, x1 peak and the latest dout change are figures of different sequences. The latest dout change
follows the smallest input that flips dout: 1.536 ns at ss_hot for a 1.75 mV input and 1.122 ns at tt for
2.07 mV in the new runs; the old runs' latest (1.368 and 1.096 ns) came with inputs of 17 and 23 mV, and
the old ss_hot run took a 1.64 mV input in 1.268 ns with its steps of up to 134 ps over the regeneration.
The dout window row allows 10 ns.

Also run with the new decks, tt: `signoff sim signoff/gendualmod.toml power --corner tt --samples 0 --at
rate=1` gives 465.7 uW (the datasheet's signoff run: 465.8 uW); `signoff sim signoff/gendualmod.toml
startup --corner tt --samples 0` gives 9 cycles fast and 6 slow (datasheet: 9 / 6).

## Simulation cost of the decks (W8, deck side)

Where conv's cost goes, at tt, vin = 0.5, new deck: a 14.4-cycle scratch copy stopped at fixed times in
cycles 10 to 12 (`stop when time > T`, `rusage all`, `delete all`, `resume`), averaged over the three
cycles; clk rises at 0 and falls at 125 ns:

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

The quiet stretches take 7 % of the iterations, so the step cap (maxstep) has little to give; the four
switching windows take 86 %, at 4.4 to 5.7 iterations an attempted point.

Attempts on 28-cycle scratch copies of conv at tt, vin = 0.5, each with the strobe breakpoints, against
the reference at reltol 1e-4 (same bits in all):

| deck | iterations a cycle | accepted | rejected | x1 off the reference, largest | kept |
|---|---|---|---|---|---|
| strobe breakpoints (committed) | 1895 | 334.8 | 93.6 | 2.3 mV | yes |
| and maxstep 20 ns (`.tran 5n ... 0 20n`) | 1816 | 304.0 | 94.6 | 4.3 mV | no |
| and trtol = 10 | 1711 | 291.0 | 78.8 | 3.0 mV | no |
| and breakpoints at 5.5 to 6.1 ns after each clk edge (before phase 1 and phase 2 begin, at tt) | 1816 | 363.6 | 85.8 | 5.1 mV | no |

Each saves 4 to 10 % of the iterations by loosening what the solver resolves: x1 moves further from the
reference than the old deck's 1.5 mV. Breakpoints before the phase edges could not be placed at every
corner in any case (phase 2 begins 5.3 to 9.6 ns after clk falls across the corners). Earlier attempts
(design notes, Whole modulator) covered chgtol, reltol, itl4, abstol, vntol, maxord and device bypass.
No change to conv's cost is kept here: the strobe breakpoints add 0.6 % to its iterations. The agree
deck keeps reltol 1e-4 for x1's sake (above); at the default reltol with the breakpoints it would take
half the CPU time (302 against 613 s for 200 cycles at tt, scratch copies in one session).

Not tried: a tighter tolerance for the start-up cycles of agree alone (its x1 error at the default reltol
arises there), which a plain deck cannot switch in one run.
