Design review
=============

The plan was reviewed twice before its circuits were built. The first review worked by hand calculation
and short runs of the ideal loop's difference equations, the second by reading the plan and the
requirements alone; neither simulated a circuit. Each row is a failing case that held for the plan, its
severity, the fix taken, and the bench, row or recorded run that shows it in this project. Status per row
is kept in ``doc/review.md``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Phase-2 step with u = -0.5 and v = +1 moves 2.25 pC per side; at half of a 66 uA tail the OTA slews
       for about 70 ns and settles in 125 to 145 ns against 100 ns.
     - binding row missed
     - Cs1 cut to 2 pF; slew of at least 50 uA per side from a slew-enhanced folded cascode.
     - ``ota1_step`` (rows ota1_settle_fast, ota1_settle_slow), slew current printed.
   * - R2
     - Folding current equal to the tail: in slew the driven cascode carries nothing and its folding node
       collapses.
     - binding row missed
     - Folding current at least 1.25 times the peak input current.
     - ``ota1_step`` prints the folding branch's minimum current.
   * - R3
     - A plain MOD2 gives 84.4 to 85.4 dB ideal SQNR at -6 dBFS and OSR 128, and 83.0 to 84.8 dB with
       kT/C at 125 C.
     - binding row missed
     - Resonator g = 2e-4 (Cg of about 5 fF from x2 into int1) puts the NTF zeros at the in-band
       optimum; input feed-forward unchanged.
     - ``model`` bench (SNR and the g = 0 figure, not built yet); row resonator_g on transistor int1.
   * - R4
     - The settling budget left out the switch factor 1 + 2 gm Ron: 105 ns.
     - binding row missed
     - tau (1 + 2 gm Ron) of at most 6.5 ns.
     - ``ota1_step`` on int1 with its real switches.
   * - R5
     - A transmission gate at mid-rail at ss, -40 C, 1.7 V is nearly off (about 0.5 Mohm).
     - conversion fails at ss_cold
     - Bootstrapped input sampler; other mid-rail switches lvt and sized at ss_cold.
     - Recorded switch on-resistance run; ``conv`` and ``startup`` at ss_cold.
   * - R6
     - With a high-threshold PMOS pair vcmi must sit near 0.37 V at ss_cold; the phase-2 kick then takes
       the summing node below ground and junctions leak charge at ff_hot.
     - conversion error
     - vcmi - kick >= -0.25 V and vcmi + kick <= vdd at every corner; lvt PMOS pair at vcmi = 0.6 V.
     - ``ota1_step`` prints the summing node's minimum and maximum.
   * - R7
     - A rule let the summer's top plate float only outside comparator reset, which the StrongARM's
       reset through phase 1 contradicts.
     - loop does not work
     - phc falls only inside ph2e; no phc edge between ph2e falling and the strobe; strobe 0 to 0.5 ns
       after ph1e falling.
     - Recorded clock-generator run at tt, ff_cold and ss_cold.
   * - R8
     - Port lists without supplies or complementary phases could not be wired.
     - netlist fails
     - Supplies and complementary phases added.
     - The top level netlists with every port connected; ``conv`` at tt.
   * - R9
     - The agreement run compared the kicked phase-2 output with a model peak, with model noise on and a
       tone too slow for 200 cycles.
     - agreement row meaningless
     - x1 sampled at ph1e falling, model noise off, u = 0.5 cos(2 pi fs/50 t) from zero state.
     - ``agree`` bench (row model_agreement, not built yet).
   * - R10
     - The whole-modulator benches at 1.5 to 4.5 s per cycle overrun CI.
     - CI over time
     - At most 0.5 s per simulated cycle at tt; lean clock generator and bias; mismatch at tt only.
     - Wall time of one ``conv`` run, in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The resonator path's sign and size reach no row. Crossing Cg at its bottom plate instead of its top
       plate adds +2g x2 in place of -g x2, and a plain sign slip raises in-band quantisation noise 2.7
       times over g = 0 (about 4 dB of SQNR), while conversion, agreement and the model's SNR (with g
       written in) all pass.
     - binding SNR missed unseen
     - Cg's phase-2 connections are fixed plate by plate (bottom plate to vcm, top plate to the opposite
       summing node); the signed g is measured on transistor int1 by stepping x2 both ways.
     - Project row resonator_g (bench ``int1_g``, every corner, both modes); the model will take its
       figure.
   * - S2
     - A missing or swapped input feed-forward branch in the summer passes every row: x2 absorbs the
       constant error at DC, and the agreement run's x1 moves only 3.5 to 7 %.
     - the defining technique can be absent
     - The summer is stepped in u, x1 and x2 one at a time on transistors, and its signed weights must
       match 1 : 8 : 12.
     - Project row summer_weights (bench ``summer``, every corner).
   * - S3
     - No clk level was tied to phase 1, so the decimator could take dout while the comparator is still
       deciding, dropping or repeating bits.
     - decimator output wrong
     - Phase 1 is clk high; the strobe follows clk falling and dout is taken on the next clk rising edge.
       The decimator's flow will constrain bs from dout's simulated earliest and latest change.
     - Clock table in ``doc/blocks.md``; recorded clock-generator run; the decimator and its flow are
       not built yet and stand in ``signoff/pending``.
