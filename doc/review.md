# Review status

Each finding of the plan's reviews (doc/design_review.rst) with the bench, row or recorded run that
shows it in this project, and its status. Figures are from transistor schematics. "signoff run" is the
whole sign-off of signoff/gendualmod.toml; `make recorded` runs are the benches of
benches/recorded.toml at the corners the Makefile names.

| # | finding | where it is tested | status |
|---|---|---|---|
| R1 | OTA1 slew budgeted on the output step, not the charge | `ota1_step`: rows ota1_settle_fast, ota1_settle_slow, with slew_ua printed | Rows met at every corner: settling at most 85.1 ns fast and 298 ns slow, both at ss_hot (signoff run). The slew budget of 50 uA per side is not met: 34.8 to 41.8 uA fast. Open as a budget. |
| R2 | folding current equal to the tail turns the output branch off in slew | `ota1_step` prints fold_min_ua | Open. The fixed folding sink keeps the branch on in steady slew, but for about 2 ns after phase 2 rises it falls to 0.0009 to 0.71 uA, least at ff_hot slow (signoff run). |
| R3 | no room for 84 dB SNR in a plain MOD2 | row resonator_g (bench `int1_g`); `model` bench for SNR and the g = 0 figure | resonator_g met: +177 to +225 ppm over the corners, +200 at tt (signoff run). The SNR comes with the model, which is not built yet (signoff/pending). |
| R4 | settling budget without the switch factor | `ota1_step` on int1 with its real switches | Met: the settling rows hold with sw_sum, sw_ref and sw_boot in the path (signoff run). |
| R5 | mid-rail switches off at ss_cold | recorded run `ron` at tt and ss_cold; `conv` and `startup` at ss_cold | Met: sw_boot 84 to 97 ohm over 0.4 to 1.4 V at ss_cold; the worst mid-rail gate is sw_tg_lvt at 0.9 V, 2.0 kohm at ss_cold, a 1.5 ns time constant on the summer's 720 fF (`make recorded`). conv and startup pass at ss_cold (signoff run). |
| R6 | summing-node kick beyond the rails | `ota1_step` prints sum_min_v and sum_max_v | Met: the summing nodes stay within -0.0001 to 1.34 V at every corner and mode, inside -0.25 V to vdd (signoff run). |
| R7 | comparator reset against a floating summer | recorded run `clkgen_timing` at tt, ff_cold, ss_cold; rows dout_window, dout_window_mismatch | Edge order met: strobe 0.13 to 0.30 ns after ph1e falls, phc falls 1.1 to 1.9 ns into ph2e, gaps 3.3 to 5.8 ns, early-to-main 1.01 to 1.79 ns (`make recorded`). The comparator decides in 0.90 ns at tt and 1.28 ns at ss_cold with a 1 mV input, 5.6 times inside the time to phase 2 at ss_cold (`cmp_decision`). |
| R8 | port lists could not be wired | the top level netlists with every port connected; `conv` at tt | Met (signoff run). |
| R9 | agreement run compared unlike quantities | `agree` bench, row model_agreement | Comes with the model, which is not built yet (signoff/pending). |
| R10 | whole-modulator benches may not fit CI | wall time of one `conv` run at tt | Not met: a conv run of 224 cycles takes 276 s at tt on one core with Gear integration, 1.23 s a cycle against 0.5 s (scratch copy of the conv deck). The trapezoidal rule took 155 s but let the latches jump state. The whole signoff run takes 24 minutes on 8 cores. |
| S1 | resonator sign and size reach no row | row resonator_g, bench `int1_g` | Met at every corner and both modes, +177 to +225 ppm; a sign slip would read about -200 (signoff run). |
| S2 | missing or swapped feed-forward passes every row | row summer_weights, bench `summer` | Met: worst weight error 0.53 % at ff_cold, 0.02 % at tt (signoff run). |
| S3 | no clk edge defined for taking dout | clock table in doc/blocks.md; conv prints dout_delay_min_ns and dout_delay_max_ns; rows dout_window, dout_window_mismatch | Phase 1 is clk high and dout changes 0.9 to 1.9 ns after clk falls at every corner (1.33 ns at most in the mismatch samples), so clk rising takes it; rows dout_window met (signoff run). The decimator and its flow, which constrain bs from these figures, are not built yet (signoff/pending). |
