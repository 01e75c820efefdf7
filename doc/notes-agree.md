# Notes: agreement on one bit sequence, and SNDR against SNR

## Agreement on one bit sequence (rows model_agreement and model_decisions)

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
2.1 % at ff_cold. The deck's stimulus was left as it is; a longer start before the tone would need
the deck's sources changed.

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

## SNDR no higher than SNR (model/measure.py)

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

## What was not run

The agree bench ran at every corner, without mismatch samples (the rows have none); the model bench
at tt only. doc/model-records.md and the datasheet's model tables were not made again with the new
measure.py.
