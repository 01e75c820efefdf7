# Crossing corners

The five sign-off corners pair slow devices with high passives and low supply, and fast devices with low
passives and high supply. The crossings below take the other combinations that the specification's ranges
allow (supply 1.7 to 1.9 V, temperature -40 to 125 C) and run each block's shortest bench once at each of
them, outside CI. Every figure is from transistor schematics with junction areas and estimated wire
loads. You can repeat the whole set with `make crossings` (about 25 minutes on two cores).

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| x_ss_cold_1v7 | ss | 1.7 V | -40 C | high |
| x_ff_hot_1v7 | ff | 1.7 V | 125 C | low |
| x_ss_hot_1v9 | ss | 1.9 V | 125 C | high |
| x_ff_rchigh | ff | 1.9 V | -40 C | high |
| x_ss_rclow | ss | 1.7 V | 125 C | low |

Note that x_ss_cold_1v7 has the same settings as the sign-off corner ss_cold, so its figures equal those
at ss_cold (ron and clkgen_timing below read the same at both). The corners live in
benches/crossings.toml, which also judges the specification's rows and the project's rows (resonator_g,
summer_weights, dout_window, ota1_fold_branch) on these benches. Mismatch rows stay at tt and were not run
here (`--samples 0`). Rate = 1 is fast mode (4 MHz), rate = 0 slow mode (1 MHz).

## Chopped OTA1 at the crossings

OTA1's benches ran again at the five crossings after it was rebuilt as a chopped folded cascode (commit
250d395, `signoff sim benches/crossings.toml ota1_step`, `ota1_ac` and `ota1_branches --at rate=0,1`,
schematic ota1 as these runs always use). The tables further down are of the first OTA1 and were not run
again; the conversion, summer, comparator, clock and bias runs below are of blocks that did not change
apart from the clock generator's added divider.

| crossing | settling fast / slow (ns) | n cascode drain-source, fast / slow (mV) | summing nodes (V) |
|---|---|---|---|
| x_ss_cold_1v7 | 79.7 / 274.5 | 24.4 / 78.7 | 0.15 to 1.10 |
| x_ff_hot_1v7 | 67.8 / 227.3 | 41.5 / 122.6 | 0.17 to 1.04 |
| x_ss_hot_1v9 | 83.3 / 277.9 | 34.3 / 111.3 | 0.13 to 1.06 |
| x_ff_rchigh | 74.6 / 262.3 | 39.0 / 106.0 | 0.13 to 1.09 |
| x_ss_rclow | 66.5 / 220.2 | 28.1 / 116.8 | 0.18 to 1.04 |

Settling, gain (60.4 to 65.2 dB, least at x_ff_hot_1v7, fast) and phase margin (79.3 to 82.8 deg) hold at
every crossing; row ota1_fold_branch misses in fast mode at all five crossings (24.4 to 41.5 mV against
75), as it does at the sign-off corners tt, ss_hot and ss_cold, and stands in signoff/pending. The tail
mirror carries 0.971 to 0.999 and the sinks 0.969 to 0.975 of their unit counts; the starved side's n
cascode falls to 0.16 to 8.4 uA fast and 0.0005 to 0.33 uA slow through the kick.

## Result of the first OTA1

With the first OTA1 every row met at every crossing. Three design budgets were missed by a few percent. They are described
under [Misses](#misses) with their causes, and doc/design-notes.md (Budgets moved) gives the reason each
budget now stands where it does.

## Conversion

The whole modulator in fast mode at vin = +0.5 V only. Rows conversion and dout_window (limits 0.02 and
10 ns) met.

Made by `signoff sim benches/crossings.toml conv --corner x_ss_cold_1v7,x_ff_hot_1v7,x_ss_hot_1v9,x_ff_rchigh,x_ss_rclow --at vin=0.5 --samples 0 -j 2 --out build/crossings/conv`.

| corner | error | mean | x1_peak_mv | dout_delay_min_ns | dout_delay_max_ns |
|---|---|---|---|---|---|
| x_ss_cold_1v7 vin = 0.5 | 0 | 0.5 | 278 | 1.16 | 1.46 |
| x_ff_hot_1v7 vin = 0.5 | 0 | 0.5 | 378 | 0.795 | 0.979 |
| x_ss_hot_1v9 vin = 0.5 | 0 | 0.5 | 353 | 0.976 | 1.19 |
| x_ff_rchigh vin = 0.5 | 0 | 0.5 | 268 | 0.723 | 0.893 |
| x_ss_rclow vin = 0.5 | 0 | 0.5 | 353 | 1.1 | 1.36 |

## Integrator-1 settling

int1 alone, u = -0.5 V, v = +1. Rows ota1_settle_fast, ota1_settle_slow and ota1_fold_branch (limits 100 ns,
400 ns and 75 mV) met. slew_p_ua and slew_n_ua are the slew currents of each output side. sum_min_v and
sum_max_v are the summing-node extremes through the phase-2 kick. The slew and fold_min_ua columns were printed by
ota1_step when it still saved device currents; `make crossings` now takes them from ota1_branches, which
runs the same circuit.

Made by `signoff sim benches/crossings.toml ota1_step --corner x_ss_cold_1v7,x_ff_hot_1v7,x_ss_hot_1v9,x_ff_rchigh,x_ss_rclow --samples 0 -j 2 --out build/crossings/ota1_step`.

| corner | settle_ns | step_v | slew_p_ua | slew_n_ua | fold_vds_min_mv | fold_min_ua | sum_min_v | sum_max_v |
|---|---|---|---|---|---|---|---|---|
| x_ss_cold_1v7 rate = 1 | 74.4 | -0.376 | 48.1 | 54.3 | 92.1 | 7.47 | 0.224 | 0.944 |
| x_ff_hot_1v7 rate = 1 | 69.1 | -0.374 | 53.5 | 56.9 | 105 | 8.68 | 0.238 | 0.934 |
| x_ss_hot_1v9 rate = 1 | 83.6 | -0.376 | 59.6 | 57 | 135 | 9.14 | 0.234 | 0.941 |
| x_ff_rchigh rate = 1 | 70.1 | -0.376 | 54.5 | 55.3 | 157 | 7.68 | 0.235 | 0.963 |
| x_ss_rclow rate = 1 | 67.9 | -0.374 | 53.8 | 56.7 | 100 | 9.37 | 0.241 | 0.923 |
| x_ss_cold_1v7 rate = 0 | 273 | -0.377 | 12 | 13 | 181 | 1.58 | 0.217 | 0.969 |
| x_ff_hot_1v7 rate = 0 | 223 | -0.376 | 15.1 | 14.1 | 225 | 2.14 | 0.228 | 0.954 |
| x_ss_hot_1v9 rate = 0 | 272 | -0.379 | 16.4 | 14 | 266 | 2.18 | 0.222 | 0.96 |
| x_ff_rchigh rate = 0 | 254 | -0.378 | 14 | 13.4 | 244 | 1.67 | 0.227 | 0.974 |
| x_ss_rclow rate = 0 | 223 | -0.376 | 14.7 | 14.1 | 222 | 2.21 | 0.229 | 0.949 |

## Integrator-1 OTA loop

Rows ota1_gain and ota1_pm (limits 60 dB and 60 deg) met. hold_pm_deg is the phase-1 (hold) margin.
i_supply_ua is the current of the bench supply, which feeds the OTA and the bias cell.

Made by `signoff sim benches/crossings.toml ota1_ac --corner x_ss_cold_1v7,x_ff_hot_1v7,x_ss_hot_1v9,x_ff_rchigh,x_ss_rclow --samples 0 -j 2 --out build/crossings/ota1_ac`.

| corner | gain_db | ugf_mhz | pm_deg | hold_pm_deg | i_supply_ua |
|---|---|---|---|---|---|
| x_ss_cold_1v7 rate = 0 | 67.1 | 8.4 | 86 | 86.3 | 47 |
| x_ss_cold_1v7 rate = 1 | 69.4 | 29.9 | 87 | 89.6 | 178 |
| x_ff_hot_1v7 rate = 0 | 66.4 | 8.72 | 84.7 | 82.6 | 53.1 |
| x_ff_hot_1v7 rate = 1 | 66.9 | 27.5 | 85.5 | 83.3 | 196 |
| x_ss_hot_1v9 rate = 0 | 67.6 | 7.24 | 85.8 | 84.1 | 52.2 |
| x_ss_hot_1v9 rate = 1 | 68.6 | 23.5 | 87 | 85 | 196 |
| x_ff_rchigh rate = 0 | 67 | 8.81 | 85.9 | 84.3 | 48.7 |
| x_ff_rchigh rate = 1 | 69.3 | 31.1 | 86.3 | 84.3 | 185 |
| x_ss_rclow rate = 0 | 67.1 | 8.78 | 84.6 | 83 | 51.5 |
| x_ss_rclow rate = 1 | 67.8 | 28.4 | 85.8 | 84.4 | 193 |

## Integrator-2 OTA loop

Row ota2_pm (limit 60 deg) met. i_supply_ua is as in the integrator-1 bench.

Made by `signoff sim benches/crossings.toml ota2_ac --corner x_ss_cold_1v7,x_ff_hot_1v7,x_ss_hot_1v9,x_ff_rchigh,x_ss_rclow --samples 0 -j 2 --out build/crossings/ota2_ac`.

| corner | gain_db | ugf_mhz | pm_deg | hold_pm_deg | i_supply_ua |
|---|---|---|---|---|---|
| x_ss_cold_1v7 rate = 0 | 58.3 | 6.21 | 90.2 | 90.9 | 15.8 |
| x_ss_cold_1v7 rate = 1 | 58.2 | 20.8 | 95.6 | 96.9 | 48 |
| x_ff_hot_1v7 rate = 0 | 53.7 | 5.25 | 88.1 | 87.7 | 16.4 |
| x_ff_hot_1v7 rate = 1 | 54.3 | 18 | 89.4 | 88.7 | 49.9 |
| x_ss_hot_1v9 rate = 0 | 55.6 | 4.52 | 88.4 | 88 | 16.3 |
| x_ss_hot_1v9 rate = 1 | 55.9 | 15.5 | 90 | 89.4 | 50 |
| x_ff_rchigh rate = 0 | 57.6 | 6.08 | 88.6 | 88.4 | 16.1 |
| x_ff_rchigh rate = 1 | 57.6 | 20.3 | 89.6 | 89.2 | 49.1 |
| x_ss_rclow rate = 0 | 55.5 | 5.44 | 88.2 | 87.8 | 16.2 |
| x_ss_rclow rate = 1 | 55.8 | 18.7 | 90.6 | 90.1 | 49.5 |

## Resonator coefficient and integrator-1 loss

Rows resonator_g (100 to 300 ppm) and int1_loss (-1000 to +1000 ppm) met. The bench runs integrator 1 in the
top level's loads and clocks and fits g, the loss of x1 a cycle and the part of g that changes sign with
the chopper state over eight cycles (design notes, Integrator 1 in the top level).

Made by `signoff sim benches/crossings.toml int1_g --corner x_ss_cold_1v7,x_ff_hot_1v7,x_ss_hot_1v9,x_ff_rchigh,x_ss_rclow --samples 0 -j 3 --out build/crossings/int1_g`, on the divider clocked by ph2.

| corner | g_ppm | loss_ppm | g_chop_ppm | residual_uv |
|---|---|---|---|---|
| x_ss_cold_1v7 rate = 0 | 232 | -311 | 21.1 | 35.1 |
| x_ss_cold_1v7 rate = 1 | 231 | -233 | 29.7 | 48.5 |
| x_ff_hot_1v7 rate = 0 | 177 | 30 | 0.5 | 1.2 |
| x_ff_hot_1v7 rate = 1 | 159 | -183 | 14.5 | 22.2 |
| x_ss_hot_1v9 rate = 0 | 225 | 19 | 4.6 | 5.2 |
| x_ss_hot_1v9 rate = 1 | 225 | 224 | -2.9 | 2.2 |
| x_ff_rchigh rate = 0 | 224 | 159 | 5.3 | 4.2 |
| x_ff_rchigh rate = 1 | 221 | 131 | 0.5 | 3.0 |
| x_ss_rclow rate = 0 | 174 | 25 | 3.9 | 6.2 |
| x_ss_rclow rate = 1 | 143 | -262 | 23.3 | 34.1 |

## Summer

Row summer_weights (limit 5 %) met. Each weight is that input's gain to the comparator input over the sum
of the three gains, and gain_total is that sum.

Made by `signoff sim benches/crossings.toml summer --corner x_ss_cold_1v7,x_ff_hot_1v7,x_ss_hot_1v9,x_ff_rchigh,x_ss_rclow --samples 0 -j 2 --out build/crossings/summer`.

| corner | w_u | w_x1 | w_x2 | weight_error_pct | gain_total |
|---|---|---|---|---|---|
| x_ss_cold_1v7 | 0.0476 | 0.381 | 0.0581 | 0.986 |
| x_ff_hot_1v7 | 0.0476 | 0.381 | 0.0218 | 0.977 |
| x_ss_hot_1v9 | 0.0476 | 0.381 | 0.0117 | 0.986 |
| x_ff_rchigh | 0.0479 | 0.381 | 0.71 | 0.979 |
| x_ss_rclow | 0.0476 | 0.381 | 0.00317 | 0.981 |

## Comparator decision

A 1 mV input. margin is the strobe-to-phase-2 time over the decision time, and the design budget asks for at least
2.

Made by `signoff sim benches/crossings.toml cmp_decision --corner x_ss_cold_1v7,x_ff_hot_1v7,x_ss_hot_1v9,x_ff_rchigh,x_ss_rclow --samples 0 -j 2 --out build/crossings/cmp_decision`.

| corner | decision_ns | strobe_to_ph2_ns | margin | dac_delay_ns | break_before_make_ns |
|---|---|---|---|---|---|
| x_ss_cold_1v7 | 1.28 | 7.22 | 0.87 | 0.81 |
| x_ff_hot_1v7 | 0.824 | 5.96 | 0.503 | 0.454 |
| x_ss_hot_1v9 | 0.942 | 6.98 | 0.65 | 0.593 |
| x_ff_rchigh | 0.703 | 4.31 | 0.476 | 0.446 |
| x_ss_rclow | 1.11 | 8.24 | 0.666 | 0.61 |

## Clock generator

early_main_1_ns and early_main_2_ns are the advances of ph1e and ph2e falling before ph1 and ph2, which
the design budget holds to 1 to 2 ns. The gaps must stay within 3 to 8 ns.

Made by `signoff sim benches/crossings.toml clkgen_timing --corner x_ss_cold_1v7,x_ff_hot_1v7,x_ss_hot_1v9,x_ff_rchigh,x_ss_rclow --samples 0 -j 2 --out build/crossings/clkgen_timing`.

| corner | gap_12_ns | gap_21_ns | early_main_1_ns | early_main_2_ns | strobe_after_ph1e_ns | phc_fall_after_ph2e_ns | complement_skew_ns | idd_fast_ua | idd_slow_ua |
|---|---|---|---|---|---|---|---|---|---|
| x_ss_cold_1v7 | 5.75 | 5.71 | 1.79 | 0.297 | 1.87 | 0.312 | 30.3 | 7.57 |
| x_ff_hot_1v7 | 4.69 | 4.66 | 1.43 | 0.126 | 1.67 | 0.126 | 29.2 | 10.5 |
| x_ss_hot_1v9 | 5.52 | 5.49 | 1.65 | 0.136 | 1.93 | 0.118 | 34.6 | 8.73 |
| x_ff_rchigh | 3.45 | 3.47 | 1.03 | 0.153 | 1.13 | 0.174 | 34.1 | 8.52 |
| x_ss_rclow | 6.48 | 6.45 | 1.98 | 0.166 | 2.32 | 0.142 | 24.8 | 6.26 |

The same bench at the five sign-off corners:

Made by `signoff sim benches/recorded.toml clkgen_timing --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2 --out build/recorded/clkgen_timing` (`make recorded` runs it without `-j 2`).

| corner | gap_12_ns | gap_21_ns | early_main_1_ns | early_main_2_ns | strobe_after_ph1e_ns | phc_fall_after_ph2e_ns | complement_skew_ns | idd_fast_ua | idd_slow_ua |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.62 | 4.59 | 1.4 | 1.41 | 0.161 | 1.59 | 0.159 | 29 | 7.26 |
| ss_hot | 6.64 | 6.6 | 1.96 | 1.99 | 0.178 | 2.31 | 0.159 | 30.8 | 7.76 |
| ss_cold | 5.75 | 5.71 | 1.78 | 1.79 | 0.297 | 1.87 | 0.312 | 30.3 | 7.57 |
| ff_hot | 3.93 | 3.91 | 1.19 | 1.19 | 0.108 | 1.38 | 0.102 | 34.5 | 13.4 |
| ff_cold | 3.36 | 3.32 | 1.01 | 1.05 | 0.132 | 1.15 | 0.144 | 27.4 | 6.84 |

## Bias

Ratio of each bias line's unit current, fast over slow, and the bias cell's supply current in each mode.

Made by `signoff sim benches/crossings.toml bias_check --corner x_ss_cold_1v7,x_ff_hot_1v7,x_ss_hot_1v9,x_ff_rchigh,x_ss_rclow --samples 0 -j 2 --out build/crossings/bias_check`.

| corner | ratio_vbp1 | ratio_vbpc1 | ratio_vbnc1 | ratio_vbn1 | ratio_vbp2 | ratio_vbpc2 | ratio_vbnc2 | ratio_vbn2 | i_supply_fast_ua | i_supply_slow_ua |
|---|---|---|---|---|---|---|---|---|---|---|
| x_ss_cold_1v7 | 3.98 | 3.94 | 3.89 | 3.98 | 3.96 | 3.93 | 3.88 | 14.6 | 3.7 |
| x_ff_hot_1v7 | 3.97 | 3.95 | 3.87 | 3.97 | 3.96 | 3.92 | 3.87 | 15.2 | 3.93 |
| x_ss_hot_1v9 | 3.97 | 3.95 | 3.88 | 3.97 | 3.97 | 3.93 | 3.87 | 15.2 | 3.83 |
| x_ff_rchigh | 3.98 | 3.95 | 3.88 | 3.98 | 3.97 | 3.93 | 3.88 | 15 | 3.78 |
| x_ss_rclow | 3.97 | 3.94 | 3.88 | 3.97 | 3.96 | 3.92 | 3.87 | 15 | 3.79 |

## Switch on-resistance

Each switch carries 10 uA at the level in its name (boot is the input sampler, sum the OTA-input switch at
the summing node, cg the resonator switch, summer the summer's bottom-plate switch). Values are in ohms.

Made by `signoff sim benches/crossings.toml ron --corner x_ss_cold_1v7,x_ff_hot_1v7,x_ss_hot_1v9,x_ff_rchigh,x_ss_rclow --samples 0 -j 2 --out build/crossings/ron`.

| figure | x_ss_cold_1v7 | x_ff_hot_1v7 | x_ss_hot_1v9 | x_ff_rchigh | x_ss_rclow |
|---|---|---|---|---|---|
| ron_boot_0v4_ohm | 83.6 | 106 | 114 | 62.5 | 131 |
| ron_boot_0v9_ohm | 90.8 | 113 | 121 | 64.9 | 143 |
| ron_boot_1v4_ohm | 97.2 | 122 | 126 | 66.8 | 153 |
| ron_vcmi_ohm | 403 | 391 | 431 | 222 | 570 |
| ron_sum_0v1_ohm | 41.9 | 53.4 | 59.9 | 34.1 | 65.4 |
| ron_sum_0v6_ohm | 78.5 | 82.9 | 86.5 | 44.4 | 116 |
| ron_sum_1v2_ohm | 425 | 371 | 397 | 252 | 483 |
| ron_refn_ohm | 108 | 129 | 144 | 76.8 | 171 |
| ron_refp_ohm | 205 | 210 | 259 | 161 | 255 |
| ron_cg_0v65_ohm | 469 | 413 | 450 | 231 | 618 |
| ron_cg_0v9_ohm | 2015 | 636 | 609 | 305 | 1136 |
| ron_cg_1v15_ohm | 1166 | 946 | 1033 | 625 | 1266 |
| ron_summer_0v4_ohm | 276 | 329 | 365 | 193 | 436 |
| ron_summer_0v9_ohm | 2015 | 636 | 609 | 305 | 1136 |
| ron_summer_1v4_ohm | 750 | 770 | 949 | 592 | 932 |

The same bench at the five sign-off corners:

Made by `signoff sim benches/recorded.toml ron --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2 --out build/recorded/ron` (`make recorded` runs it without `-j 2`).

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ron_boot_0v4_ohm | 86.9 | 128 | 83.6 | 94.7 | 63.8 |
| ron_boot_0v9_ohm | 91.9 | 138 | 90.8 | 99.3 | 66.6 |
| ron_boot_1v4_ohm | 96 | 146 | 97.2 | 104 | 68.8 |
| ron_vcmi_ohm | 340 | 570 | 403 | 315 | 222 |
| ron_sum_0v1_ohm | 44.8 | 65.4 | 41.9 | 49.4 | 34.1 |
| ron_sum_0v6_ohm | 67.9 | 116 | 78.5 | 65.6 | 44.4 |
| ron_sum_1v2_ohm | 382 | 483 | 425 | 229 | 252 |
| ron_refn_ohm | 109 | 171 | 108 | 112 | 76.8 |
| ron_refp_ohm | 202 | 255 | 205 | 210 | 161 |
| ron_cg_0v65_ohm | 362 | 618 | 469 | 325 | 231 |
| ron_cg_0v9_ohm | 578 | 1136 | 2015 | 407 | 305 |
| ron_cg_1v15_ohm | 995 | 1266 | 1166 | 631 | 625 |
| ron_summer_0v4_ohm | 275 | 436 | 276 | 284 | 193 |
| ron_summer_0v9_ohm | 578 | 1136 | 2015 | 407 | 305 |
| ron_summer_1v4_ohm | 742 | 932 | 750 | 764 | 592 |

## Slow-mode conversion

The whole modulator in slow mode (1 MHz, rate = 0) at vin = +0.5 V and tt. No row judges this bench,
since the specification's conversion rows are on fast mode. The 200-cycle mean is exactly the input.

Made by `signoff sim benches/recorded.toml conv_slow --corner tt --at rate=0 --at vin=0.5 --samples 0 --out build/recorded/conv_slow` (`make recorded` runs it without `--samples 0`, which changes nothing, since no row reads conv_slow).

| corner | error | mean | x1_peak_mv | dout_delay_min_ns | dout_delay_max_ns |
|---|---|---|---|---|---|
| tt rate = 0.0 vin = 0.5 | 0 | 0.5 | 256 | 0.894 | 1.09 |

## Misses

No row failed or was missed at any crossing. These design budgets were missed:

- **Early-phase advance.** ph1e falls 0.992 ns before ph1 at x_ff_rchigh, below the budget of 1 to 2 ns (1.011 ns
  at ff_cold). The advance is a chain of gate delays, so it follows device speed and supply: fast devices at
  -40 C and 1.9 V give the shortest one, and high capacitors on the phase lines take a further 18 ps off
  it. Over the crossings and the sign-off corners it spans 0.99 to 1.99 ns, which fills the whole window,
  so shifting the delay alone can't fix it. A mend needs an advance whose spread over corners is smaller
  than 2 to 1, which plain static gates don't give (for example a delay stage starved from the bias
  cell), or a wider window in the budget, with its reason written down. The order still holds at
  x_ff_rchigh, ph1e reaches 10 % of the supply 0.59 ns before ph1 leaves 90 %, and conversion and the
  comparator decision met there.
- **Input sampler on-resistance.** sw_boot reads 152.9 ohm at 1.4 V at x_ss_rclow, against the budget of
  150 ohm (97 ohm at ss_cold, where the budget states it, and 146 ohm at ss_hot). Slow devices at 125 C have
  the lowest drive. The low-capacitor corner shrinks the 12 x 12 um bootstrap MIM capacitor against the
  switch gate and its parasitics, so the gate is boosted less. A mend needs a larger bootstrap capacitor
  or a wider sampler device. The time constant on Cs1 is 0.31 ns, and conversion met at x_ss_rclow.
- **ota1 slew current.** 48.1 uA on the p side in fast mode and 12.0 uA in slow mode at x_ss_cold_1v7,
  against the budget of 50 and 12.5 uA, the same as at ss_cold. Every other crossing clears it, and
  settling met with 16 % margin or more.

These budgets, moved for the sign-off corners, read at the crossings: the clock generator draws
24.8 to 34.6 uA in fast mode (30 uA at tt now), the bias lines scale 3.87 to 3.98 to 1 (4:1 within 4 % now), and
ota1 with its bias cell draws 178 to 196 uA in fast mode in ota1_ac, against 125 uA budgeted for ota1
(170 uA now).

## Not run

- Mismatch samples at the crossings.
- startup, power, cmp_offset, int2_check and idle at the crossings.
- conv at vin = -0.5 V and 0 V at the crossings.
- Fast devices at -40 C and 1.7 V, and slow devices at -40 C and 1.9 V.
- Extracted ota1. Every figure here is from the schematic.
