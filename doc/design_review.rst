Design review
=============

The plan was reviewed twice before its circuits were built. The first review worked by hand calculation
and short runs of the ideal loop's difference equations, the second by reading the plan and the
requirements alone; neither simulated a circuit. Each row is a failing case that held for the plan, its
severity, the fix taken, the bench, row or recorded run that shows it in this project, and its status.
A third review was held on the first landing, by reading its netlists and decks and by hand calculation,
with one finding (V10) from runs of its own conv deck at tt.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 20 18 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - Phase-2 step with u = -0.5 and v = +1 moves 2.25 pC per side; at half of a 66 uA tail the OTA slews
       for about 70 ns and settles in 125 to 145 ns against 100 ns.
     - binding row missed
     - Cs1 cut to 2 pF; slew of at least 50 uA per side from a slew-enhanced folded cascode.
     - ``ota1_step`` (rows ota1_settle_fast, ota1_settle_slow), slew current printed.
     - Met on the extracted ota1 at every corner: at most 85.5 ns fast and 283.6 ns slow, both at ss_hot (signoff run). Slew 48.1 to 58.5 uA per side fast on the schematic; 48.1 uA at ss_cold is under the plan's 50 uA, and that budget moved to a 10 % settling margin, which holds (design notes, Budgets moved).
   * - R2
     - Folding current equal to the tail: in slew the driven cascode carries nothing and its folding node
       collapses.
     - binding row missed
     - Folding current at least 1.25 times the peak input current.
     - ``ota1_step`` prints the folding branch's minimum current.
     - Met: the n cascode keeps at least 117 mV on the extracted ota1 (row ota1_fold_branch, signoff run), and the folding branch carries at least 7.47 uA fast and 1.58 uA slow on the schematic (``ota1_branches``, every corner and mode).
   * - R3
     - A plain MOD2 gives 84.4 to 85.4 dB ideal SQNR at -6 dBFS and OSR 128, and 83.0 to 84.8 dB with
       kT/C at 125 C.
     - binding row missed
     - Resonator g = 2e-4 (Cg of about 5 fF from x2 into int1) puts the NTF zeros at the in-band
       optimum; input feed-forward unchanged.
     - ``model`` bench (SNR and the g = 0 figure); row resonator_g on transistor int1.
     - resonator_g met at every corner and mode, and over 5 mismatch samples (198.3 to 203.5 ppm). The model bench reads 78.2 to 80.8 dB against 84 (79.4 dB at tt, fast; 78.7 dB there with g = 0, so g gains 0.4 to 1.2 dB): OTA1's 1/f noise, not the loop, misses the row. Three attempts in ``doc/design-notes.md`` (Model); listed in ``signoff/pending``.
   * - R4
     - The settling budget left out the switch factor 1 + 2 gm Ron: 105 ns.
     - binding row missed
     - tau (1 + 2 gm Ron) of at most 6.5 ns.
     - ``ota1_step`` on int1 with its real switches.
     - Met: the settling rows hold with sw_sum, sw_ref and sw_boot in the path.
   * - R5
     - A transmission gate at mid-rail at ss, -40 C, 1.7 V is nearly off (about 0.5 Mohm).
     - conversion fails at ss_cold
     - Bootstrapped input sampler; other mid-rail switches lvt and sized at ss_cold.
     - Recorded switch on-resistance run; ``conv`` and ``startup`` at ss_cold.
     - Met: sw_boot 84 to 97 ohm at ss_cold; the worst mid-rail gate, sw_tg_lvt, 2.0 kohm at 0.9 V at ss_cold (recorded run ``ron``); conv and startup pass at ss_cold. ``ron`` at every corner is in ``doc/crossings.md``.
   * - R6
     - With a high-threshold PMOS pair vcmi must sit near 0.37 V at ss_cold; the phase-2 kick then takes
       the summing node below ground and junctions leak charge at ff_hot.
     - conversion error
     - vcmi - kick >= -0.25 V and vcmi + kick <= vdd at every corner; lvt PMOS pair at vcmi = 0.6 V.
     - ``ota1_step`` prints the summing node's minimum and maximum.
     - Met: the summing nodes stay inside -0.25 V to vdd at every corner and mode (``ota1_step`` sum_min_v, sum_max_v).
   * - R7
     - A rule let the summer's top plate float only outside comparator reset, which the StrongARM's
       reset through phase 1 contradicts.
     - loop does not work
     - phc falls only inside ph2e; no phc edge between ph2e falling and the strobe; strobe 0 to 0.5 ns
       after ph1e falling.
     - Recorded clock-generator run at tt, ff_cold and ss_cold.
     - Edge order met at tt, ff_cold and ss_cold (recorded run ``clkgen_timing``); rows dout_window and dout_window_mismatch. Every corner is in ``doc/crossings.md``.
   * - R8
     - Port lists without supplies or complementary phases could not be wired.
     - netlist fails
     - Supplies and complementary phases added.
     - The top level netlists with every port connected; ``conv`` at tt.
     - Met: the top level netlists with every port connected; conv at tt.
   * - R9
     - The agreement run compared the kicked phase-2 output with a model peak, with model noise on and a
       tone too slow for 200 cycles.
     - agreement row meaningless
     - x1 sampled at ph1e falling, model noise off, u = 0.5 cos(2 pi fs/50 t) from zero state.
     - ``agree`` bench (row model_agreement).
     - Built as the fix says, with clk held high through the supply ramp so that the transistors start from zero state, and reltol 1e-4 so that the comparator's decisions are resolved. Met at tt (1.9 %) and ss_cold (1.5 %), not at ss_hot, ff_hot and ff_cold (12.4 to 18.4 %): the two loops' bit sequences part within a few cycles. Three attempts in ``doc/design-notes.md`` (Model); listed in ``signoff/pending``.
   * - R10
     - The whole-modulator benches at 1.5 to 4.5 s per cycle overrun CI.
     - CI over time
     - At most 0.5 s per simulated cycle at tt; lean clock generator and bias; mismatch at tt only.
     - Wall time of one ``conv`` run, in the README.
     - Not met: ``conv`` at tt takes 1733 Newton iterations and 0.92 s a cycle against 1792 and 1.24 s for the first landing's deck, side by side on one core. Three attempts are recorded in ``doc/design-notes.md``; the budget stands in ``signoff/pending``. One whole ``.ci/run`` took 236.8 CPU-minutes here (README).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 20 18 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S1
     - The resonator path's sign and size reach no row. Crossing Cg at its bottom plate instead of its top
       plate adds +2g x2 in place of -g x2, and a plain sign slip raises in-band quantisation noise 2.7
       times over g = 0 (about 4 dB of SQNR), while conversion, agreement and the model's SNR (with g
       written in) all pass.
     - binding SNR missed unseen
     - Cg's phase-2 connections are fixed plate by plate (bottom plate to vcm, top plate to the opposite
       summing node); the signed g is measured on transistor int1 by stepping x2 both ways.
     - Project row resonator_g (bench ``int1_g``, every corner, both modes); the model takes its
       figure.
     - Met at every corner and both modes, and under mismatch (rows resonator_g, resonator_g_mismatch). The planted fault cg_same_side fails resonator_g (caught in the signoff run of commit 92642ee). The model bench runs int1_g at each corner and takes its g.
   * - S2
     - A missing or swapped input feed-forward branch in the summer passes every row: x2 absorbs the
       constant error at DC, and the agreement run's x1 moves only 3.5 to 7 %.
     - the defining technique can be absent
     - The summer is stepped in u, x1 and x2 one at a time on transistors, and its signed weights must
       match 1 : 8 : 12.
     - Project row summer_weights (bench ``summer``, every corner).
     - Met at every corner and under mismatch (rows summer_weights, summer_weights_mismatch). The model takes the weights from the summer bench at each corner.
   * - S3
     - No clk level was tied to phase 1, so the decimator could take dout while the comparator is still
       deciding, dropping or repeating bits.
     - decimator output wrong
     - Phase 1 is clk high; the strobe follows clk falling and dout is taken on the next clk rising edge.
       The decimator's flow will constrain bs from dout's simulated earliest and latest change.
     - Clock table in ``doc/blocks.md``; recorded clock-generator run; ``decimator`` bench; ``flow`` bench
       with bs constrained from 0.69 to 1.89 ns after clk falls.
     - Met: dout changes 0.69 to 1.88 ns after clk falls (rows dout_window, dout_window_mismatch); the decimator takes it on clk rising with every word equal to the reference, and its routed flow has setup and hold slack at both corners (rows decimator_bitexact, decimator_reset, flow_*).

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 20 18 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - V1
     - ota1's mirrors were single multi-finger devices, which carry 61 to 85 % of their intended unit
       current in this kit.
     - budgets unsupported
     - Every ota1 mirror is repeated copies of its reference unit (tail, loads, folding sinks, recycling
       mirror).
     - ``ota1_branches`` (``make recorded``) prints each branch current on the schematic at every corner
       and mode; ``ota1_step``, which CI runs on the extracted ota1, shares its circuit.
     - Met on the schematic: the tail carries 0.96 to 1.01, the fixed loads 0.92 to 0.95, the folding sinks
       0.89 to 0.95 and the recycling mirror 0.87 to 0.95 of its unit count times its reference, over every
       corner and both modes (design notes, Integrator 1).
   * - V2
     - The folding branch turned off at every phase-2 rising edge (0.0009 to 0.71 uA).
     - settling and linearity at risk
     - Less kick (input capacitors CDp, CDn), input wells on vdd, folding sink of 8 units.
     - Row ota1_fold_branch (cascode drain-source voltage from labelled nets, both modes).
     - Met on the extracted ota1: at least 117 mV fast (ss_cold) and 206 mV slow at every corner (row
       ota1_fold_branch, signoff run). On the schematic the branch carries at least 7.47 uA fast and 1.58 uA
       slow (``ota1_branches``).
   * - V3
     - Slew was enhanced on one side only, 34.8 to 41.8 uA per side.
     - settling margin
     - The repeated-unit mirror and the lower kick; settling rows held with 10 % margin.
     - ``ota1_step`` prints each side's slew.
     - Met by the settling margin: on the extracted ota1 settling is at most 85.5 ns fast and 283.6 ns slow
       (ss_hot), inside the 90 and 360 ns of a 10 % margin, and at most 79.7 ns over 5 mismatch samples
       (signoff run). Slew is 48.1 to 58.5 uA per side fast on the schematic, 48.1 uA at ss_cold against
       the plan's 50 uA; the budget moved to the settling margin (design notes, Budgets moved).
   * - V4
     - ota2_ac loaded OTA2 in phase 2 with phase-1 loads and measured no hold phase.
     - margin read high
     - Phase 2 with its own load and the off switches; a phase-1 run.
     - ``ota2_ac`` prints both margins; row ota2_pm on phase 2.
     - Met: 87.9 to 95.6 degrees in phase 2, 87.5 to 96.9 in phase 1, every corner and mode.
   * - V5
     - ota2_ac's common-mode servo pinned vocm to vcm, and its guard could not fail.
     - false operating point passes
     - Servo about vbn2 with a gain of 1, as ota1_ac's about vbp1; each AC bench compares its levels with a
       clocked transient of the same network.
     - ``benches/post/loop_margin.py --levels 0.02``, with its tests in ``tests/test_loop_margin.py``.
     - Met: AC and transient levels within 0.8 mV (cmfb) and 17.7 mV (output common mode, ota1 extracted,
       ff_cold, slow) at every corner against the 20 mV bound, which is thin; the guard refused a margin when
       an option moved the point by 323 mV.
   * - V6
     - The margin measure could not see the loop's sign, swept from 1 Hz, and the AC decks rebuilt the
       integrator networks by hand.
     - stability rows blind
     - Sweep from 100 Hz, T real and positive at the first point, margin = 180 + phase at unity gain;
       double injection; known-answer decks.
     - ``tests/cases/loop_pm45.sp``, ``loop_pm70.sp``, ``loop_pm45_swapped.sp`` through
       ``tests/test_loop_margin.py`` in ``make test``.
     - Met. int1 and int2 are each split into their network (spice/int1_net.spice, int2_net.spice) and the
       integrator; ota1_ac, ota2_ac and ota1_noise instantiate the real networks with the loop break between
       network and OTA, so no deck carries a copy, and the copy check is gone.
   * - V7
     - The pending list left out unmet items (crossings, overload, the RATE step, Ron at every corner).
     - release with unrun items
     - Run them or list them; the datasheet says only what is true.
     - ``make crossings``, ``make recorded``; ``signoff/pending``.
     - Crossings, Ron and clock edges at every corner and the slow-mode conversion run (``doc/crossings.md``,
       datasheet notes). Overload (``make overload``: back inside the normal peaks 25 cycles after 1.2 times full scale) and the RATE step (``make rate_step``: 0 cycles both ways) run at tt, on schematics; the datasheet says so.
   * - V8
     - ota1_step accepted any step, so a dp/dn slip passed on an easy step.
     - settling row blind
     - No figure unless the step is within 5 % of -0.375 V.
     - ``ota1_step``; tests in ``tests/test_ota1_step.py``.
     - Met: steps of -0.3737 to -0.3783 V at every corner and mode.
   * - V9
     - Verification gaps: one-way offset ramp, signed power sum, start-up without state peaks, no
       slow-mode conversion, clock edges not at ss_hot, no both-order test of the latest dout change,
       comments contradicted by data, no wire load for Ci1's plate, dacsel with q = qb = 0.
     - figures unsupported
     - Each mended as its finding says.
     - ``cmp_offset`` (both ways, hysteresis), ``power`` (magnitudes), ``startup`` (x1, x2 peaks, bit
       mean), ``conv_slow``, ``clkgen_timing`` at every corner, ``tests/test_conv.py``, ``int1.spice``
       (Ccw_outp, Ccw_outn), ``doc/design-notes.md`` (dacsel).
     - Mended. The dacsel case is argued, not simulated.
   * - V10
     - The whole-modulator decks cost more than CI can carry on a 2-core machine.
     - CI over time
     - At least three times fewer Newton iterations a cycle without an ideal element or an eased row.
     - Old and new ``conv`` side by side with ngspice's ``rusage``; CPU time of one ``.ci/run`` in the
       README.
     - Not met: about 3 % fewer iterations a cycle, and 26 % and then a further 28 % (merged ota1 units) less CPU time a cycle. One whole ``.ci/run`` of commit 92642ee, which adds the model, agreement, decimator and flow benches,
       took 267.1 CPU-minutes, 639 scaled to the 3.7 s machine against 200 (README). Five attempts in
       ``doc/design-notes.md``; listed in ``signoff/pending``.

Review of the model and logic landing
-------------------------------------

A fourth review was held on the landing with the model, the decimator, its flow and the datasheet, by a
clean-clone CI run, by reading the netlists, decks, model and measurement code, and by an ideal loop and
a direct-convolution sinc3 kept outside the project. W1, W5 and W9 are answered by the chopped OTA1, W6
by dacsel's vcm window at the start of phase 2, W2, W3, W4 and W7 by the agreement bench, the strobe
breakpoints and the measurement fix; W8 stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 20 18 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - W1
     - The model read 78.2 dB at ss_hot, fast, against 84: OTA1 put 35.9 uV of mostly 1/f noise in band
       and 15.9 uV of sampled white noise; it was never designed for noise.
     - binding row missed
     - OTA1 rebuilt to the noise budget by hand calculation first (doc/design-notes.md, OTA1 for noise): a
       plain folded cascode with a chopper at fs/2 (input, folding-node and load swaps) whose clocks come
       from clkgen; sinks and loads at high overdrive.
     - ``model`` at every corner and mode (row snr); the model bench prints the in-band noise, the white
       density at f_u and each device group's share from ``ota1_noise``; ``make offset``.
     - Met on the extracted ota1: 85.2 to 86.7 dB at every corner and mode (row snr), OTA1 in band 1.2 to
       2.1 uV, white density at f_u 9.6 to 14.8 nV/sqrt(Hz) fast (estimates from .noise; clean-clone CI
       run of commit 250d395). The white-noise budget is missed at the hot corners (14.3 to 14.8 against 13
       nV/sqrt(Hz) fast, and 9.2 to 10.4 uV sampled in slow mode against 8), listed in
       ``signoff/pending``.
   * - W5
     - The low-noise OTA1's budgets did not close against settling and power.
     - binding rows at risk
     - The chopper removes the area that 1/f noise would ask of the devices; the pair is sized for gm in
       weak inversion, β stays 0.785 to 0.792 (ota1_ac), and OTA1 draws 183 to 194 uA fast.
     - ``ota1_step`` (settling rows), ``power`` (rows power_fast, power_slow), ``ota1_branches``.
     - Met: settling 56.5 to 90.1 ns fast and 188.3 to 286.1 ns slow, power 468.8 uW fast and 125.4 uW
       slow at tt, both on the extracted ota1 (clean-clone CI run of commit 828ce1d). The 460 uW budget and
       the other blocks' 55 uA (clkgen 32.5 uA) are missed, listed in ``signoff/pending``.
   * - W6
     - The folding rule left out the kick charge through the larger tail node.
     - folding branch off
     - CB (0.8 pF from each output to its n cascode's source) keeps the cascode conducting through the kick.
       Six further attempts on its headroom and on the output's dip are recorded in the design notes (OTA1
       for noise). The fix splits the phase-2 charge: dacsel holds Cs1's bottom plates on vcm for the first
       5.5 to 16.2 ns of phase 2 (pv), so the input's half reaches the summing nodes before the reference's.
     - Row ota1_fold_branch on the extracted ota1, every corner and mode; ``cmp_decision`` prints the vcm
       window and its break before make (``tests/test_cmp_decision.py``).
     - Met: 83.1 mV or more at every corner and mode on the extracted ota1 (clean-clone CI run of commit 828ce1d). Settling at ss_hot, fast, reads 90.1 ns, inside the 100 ns
       row and outside the slew budget's 10 % margin, listed in ``signoff/pending``.
   * - W9
     - The drawn ota1 was 15 times its devices' own area.
     - area
     - Redrawn with shared channels, trunks over the rows and the capacitors over the transistors.
     - ``signoff run signoff/ota1.toml`` (ota1.area_um2).
     - Met: 15266 um2 for 2932 um2 of devices (5.2 times), DRC clean and LVS matched (``signoff run
       signoff/ota1.toml`` in the clean-clone CI run of commit 828ce1d, SIGNOFF PASS).
   * - W2, W3
     - The agreement row compares two different bit sequences, and a forced loop would not test the model's
       summer and comparator.
     - row measures the wrong thing
     - The model runs on the transistors' sampled input and on their decisions read from dout, from their
       x1 and x2 after 20 start-up cycles, over the 200 cycles that follow (the deck runs 220). A project
       row (model_decisions) counts the cycles in which the model's summer and comparator, given the
       transistors' u, x1 and x2 at the strobe, put more than 5 mV against dout; the model's int2 runs on
       the transistors' x1, and the closed-loop figure is printed beside.
     - ``agree`` at every corner (rows model_agreement, model_decisions); ``tests/test_agreement.py`` with
       the comparator's sign reversed, summer weights swapped and the records shifted a cycle either way.
     - Met: 0.98 to 4.31 % at every corner and 0 decisions against dout (clean-clone CI run of commit 828ce1d). From zero state the forced model read 15 to 60 %: the transistors' integrator 1
       does not hold its charge in the first five to six cycles after the supply ramp, which the forced
       model, having no loop, keeps for good (design notes, Agreement on one bit sequence).
   * - W4
     - The whole-modulator decks let the comparator decide against its input at default tolerances.
     - bitstreams not the circuit's
     - Solver breakpoints every 0.1 ns from 0.5 to 1.6 ns after each clk fall, from independent sources
       that drive nothing in the IP (benches/strobe_breaks.inc), in conv, startup, power, overload,
       rate_step and agree; device bypass off in the same decks, since with it the clock generator's strobe
       latch jumped once in 2640 cycles and x1 read 2 to 14 mV off a tight-tolerance run.
     - ``conv`` at every corner and mismatch sample (project rows conv_decisions and
       conv_decisions_mismatch, the latter from each sample's own decision threshold);
       ``tests/test_conv.py``.
     - Met: 0 at every corner, input and mismatch sample (clean-clone CI run of commit 828ce1d); a first CI run found runt strobes where ph1e clears the strobe latch, mended by breakpoints there. The fix costs about 38 % more CPU a conv cycle (bypass off) for 0.6 % fewer
       Newton iterations.
   * - W7
     - The SNDR can read above the SNR.
     - figure overstated
     - Noise bins counted as they are; the DC, signal and harmonic holes filled from their neighbours, and
       SNDR adds what each harmonic's bins hold above their fill.
     - ``make test`` (``tests/test_measure.py``: a shaped comb of known in-band power with and without a
       third harmonic, SNR 80.00 and SNDR 76.99 dB known).
     - Met: SNDR 84.9 to 86.8 dB and SNR 85.1 to 86.9 dB over the corners and modes, SNDR below SNR in each (model bench, clean-clone CI run of commit 828ce1d).
   * - W8
     - One CI run takes far more than the 30-minute aim.
     - CI over time
     - Restated budget and the levers named in the plan: bias units as one device with mult (72 to 33
       transistors, under 1 % of conv's time, since quiet devices were bypassed), two leaner clock
       generators (one left the 1 to 2 ns early-to-main window, one let the solver flip its strobe latch),
       maxstep, trtol and extra breakpoints (4 to 10 % fewer iterations, x1 further from the reference);
       a bound from a scratch copy of conv with the clock generator replaced by pulse sources (at best 0.44
       times a conv cycle, about 208 CPU-minutes for the whole run); a third leaner clock generator with no
       strobe latch (16.6 % fewer conv iterations at tt, branch leanclk, not yet through the whole sign-off).
     - CPU and wall time of one ``.ci/run`` in the README, with the first landing's conv deck run beside it.
     - Not met: 503.2 CPU-minutes and 78 min 40 s here for commit 828ce1d, 424.6 minutes scaled to the 1.55 s machine (same CI run, the first landing's conv beside it at 1.837 s a cycle); the specification's 30 conv and 5 agree runs alone take 199 CPU-minutes at the first landing's cost a cycle. Listed in ``signoff/pending``.

Review of the modulator in its top level
----------------------------------------

A fifth review ran integrator 1 as the top level loads and clocks it, and read the documents against
the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 20 18 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - X1
     - dout was documented as changing 0.70 to 1.63 ns after clk falls; the sign-off run read 3.01 ns.
       Settling figures named no step.
     - user misled
     - Documents give the 10 ns row and name the step.
     - ``conv`` (dout_window), ``ota1_step``.
     - Mended.
   * - X2
     - The chopper swapped as the summer loaded x1 at phase 1's start: g read -899 ppm, x1 lost 3.3 % a cycle.
     - binding row (snr)
     - Divider clocked by ph2: the swap falls in the gap after phase 2.
     - ``int1_g`` in top-level loads and clocks (resonator_g, int1_loss).
     - Met at every corner and mode.
   * - X3
     - x1 steps near full scale (-0.45 to -0.5 V) settled past 100 ns at ss_hot.
     - binding row
     - Case added; a drawn phase-2-timed boost meets it but fails other rows.
     - ``ota1_step_fs``.
     - Open: 106.2 ns.
