# Review status

Each finding of the plan's reviews (doc/design_review.rst) with the bench, row or recorded run that
shows it in this project and its status. A status names the run that made its figure.

| # | finding | where it is tested | status |
|---|---|---|---|
| R1 | OTA1 slew budgeted on the output step, not the charge | `ota1_step`: rows ota1_settle_fast, ota1_settle_slow; slew current printed | see below |
| R2 | folding current equal to the tail turns the output branch off in slew | `ota1_step` prints the folding branch's minimum current | see below |
| R3 | no room for 84 dB SNR in a plain MOD2 | `model` bench (snr with the g = 0 figure beside it); row resonator_g on transistor int1 | resonator_g: see below; the model is not built yet (signoff/pending) |
| R4 | settling budget without the switch factor | `ota1_step` on int1 with its real switches | see below |
| R5 | mid-rail switches off at ss_cold | recorded run `ron` at tt and ss_cold; `conv` and `startup` at ss_cold | see below |
| R6 | summing-node kick beyond the rails | `ota1_step` prints the summing node's minimum and maximum | see below |
| R7 | comparator reset against a floating summer | recorded run `clkgen_timing` at tt, ff_cold, ss_cold | see below |
| R8 | port lists could not be wired | top level netlists with every port connected; `conv` at tt | see below |
| R9 | agreement run compared unlike quantities | `agree` bench, row model_agreement | the model is not built yet (signoff/pending) |
| R10 | whole-modulator benches may not fit CI | wall time of one `conv` run at tt | see below |
| S1 | resonator sign and size reach no row | row resonator_g, bench `int1_g` | see below |
| S2 | missing or swapped feed-forward passes every row | row summer_weights, bench `summer` | see below |
| S3 | no clk edge defined for taking dout | clock table in docs/blocks.md; recorded run `clkgen_timing`; decimator flow constraint | the decimator is not built yet (signoff/pending) |
