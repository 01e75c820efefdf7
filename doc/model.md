# Real-number model

model/gendualmod_model.sv is the loop of the architecture in volts at the circuit's nodes, one clock
cycle a step, with each non-ideality a named term whose value comes from a block run at the same
corner and mode. The `model` command bench (model/bench.py) simulates the blocks, writes the terms
into its run folder as model.params, runs the model in Icarus for 2000 + 2^18 cycles at -6 dBFS with
a fixed seed, runs it again with g = 0, and prints `snr_db`, `sndr_db`, `snr_g0_db` and every figure
behind them. model/measure.py measures the bits: Hann window, signal +-3 bins, band to fs / 256. The
noise is the band's noise bins as they are, with the bins under DC, the signal and harmonics 2 to 9
filled with the mean of as many noise bins on either side; SNDR adds what each harmonic holds above
its fill, so it never reads above SNR.

## Equations

x1 and x2 are the differential integrator outputs sampled at the falling edge of ph1e, so
x1 = b1 x1_loop and x2 = b1 b2 x2_loop of the normalised loop, and full scale is +-1 V.

    v[n]    = sign(g_u u[n] + g_x1 x1[n] + g_x2 x2[n] - v_os)
    d[n]    = gain1 (b1 (u[n] + e1[n] - v[n]) - (g / b2) x2[n])
    x1[n+1] = clip(pole1 x1[n] + d[n] - loss(d[n]), swing1)
    x2[n+1] = clip(pole2 x2[n] + gain2 b2 (x1[n] + e2[n]), swing2)

The settling loss follows the output of integrator 1 through phase 2. It must cover the step plus
the kick that phase 2's start gives it the other way, |d| (1 + kick). It slews at `slew` until it is
within slew tau of its final value, then settles with tau, for t_int. Cs1 leaves with the charge of
the residual r on the summing node, so x1 loses loss = b1 beta1 r.

A finite OTA gain A (a = 1/A) makes each integrator lossy. Charge conservation at the summing node
gives pole = (1 + a / beta_hold) / (1 + a / beta) and gain = 1 / (1 + a / beta), where beta is the
feedback factor in the integration phase and 1 / beta_hold = 1 / beta - (Cs + Cg) / Ci. The leak
1 - pole is about (Cs / Ci) / A, as in the MOD2 example-design lecture. Integrator 2 takes both terms
from that formula. Integrator 1 takes its gain from it and its pole from the loss that `int1_g` fits
with the top level's loads and clocks, which also holds whatever the summer, int2's network and the
chopper take from x1.

## Terms and where they come from

| term | meaning | source |
|---|---|---|
| b1, b2 | Cs1 / Ci1 = 1/4, Cs2 / Ci2 = 1/3 | capacitors as drawn (spice/int1.spice, int2.spice) |
| g | resonator coefficient | `int1_g` deck, g_ppm: integrator 1 loaded by the summer, int2's network and the comparator, clocked by the clock generator, fitted over eight cycles |
| g_u, g_x1, g_x2 | gains from u, x1 and x2 to the comparator input | `summer` deck: w_u, w_x1, w_x2 times gain_total, steps capped at 1 ns with reltol 1e-4 |
| v_os | comparator offset at the summer output | `cmp_offset` deck, nominal sample, on a +-2 mV ramp at 0.2 mV a strobe |
| pole1 | 1 - the charge integrator 1 loses from x1 a cycle | `int1_g` deck, loss_ppm, from the same fit as g: it holds the finite-gain leak and what the top level's loads and clocks take from x1 |
| gain1 | gain error of integrator 1 | `ota1_ac` deck, integration phase only: OTA gain at 100 Hz and beta1 = -v(fb) / v(out) |
| pole2, gain2 | the same for integrator 2 | `ota2_ac` deck, integration phase only |
| tau, slew, kick | linear time constant, slew rate and kick of x1 | `ota1_step` deck: tau_ns, slew_v_per_us, kick_ratio |
| t_int | settling time in phase 2 | half the clock period less two 4 ns gaps |
| beta1 | feedback factor of integrator 1 | `ota1_ac` deck |
| swing1, swing2 | differential clipping level | hand estimate: 0.35 V inside either rail on each side, 1.1 V at 1.8 V; not simulated |
| sigma_kt1 | kT/C of Cs1, 2 pF a side, two phases, two sides: 4 kT / Cs1 | the corner's temperature |
| sigma_ota_band | OTA1 input noise in band, 1/f included: estimate from .noise | `ota1_noise` deck: noise_band_uv over 4 fs / 2^18 to fs / 256, as a white sequence of variance noise_band^2 OSR |
| sigma_ota_wide | OTA1 white noise sampled at the end of phase 2: estimate from .noise | density at the loop's unity-gain frequency f_u (`ota1_noise`, `ota1_ac`), variance density^2 (pi/2 f_u - fs/2); the subtracted part is its share inside sigma_ota_band |
| sigma_kt2 | kT/C of Cs2, 0.5 pF a side, at int2's input | the corner's temperature |

ngspice has no periodic noise analysis and its devices make no noise in a transient, so both OTA
noise terms are estimates from .noise on ota1 in an ideal-capacitor copy of int1's integration-phase
network (benches/ota1_noise.sp), on the ota1_ac operating point: summing nodes tied to vcmi through
1 GH and the CMFB node held by a servo. Ideal capacitors make no noise, so the deck reads the OTA's
and its bias cell's noise alone, and the switches' noise is the kT/C terms. In an integrator without
correlated double sampling, noise at the OTA input reaches x1 as input noise does, through Cs1, so
both terms add to u.

The bench refuses an AC operating point whose output common mode lies more than 0.1 V from vcm or
whose OTA gain is under 40 dB, and a `cmp_offset` ramp that the offset lies outside.

## Results

`signoff sim signoff/gendualmod.toml model --corner C --at rate=R --samples 0` gives at -6 dBFS, as the
whole sign-off run of commit 250d395 did (the datasheet has every corner):

| corner, mode | SNR (dB) | SNR, g = 0 (dB) | OTA1 in band, chopped (uV rms) | OTA1 sampled white (uV) | kT/C of Cs1 (uV) |
|---|---|---|---|---|---|
| tt, fast | 85.8 | 83.7 | 1.44 | 6.8 | 8.0 |
| tt, slow | 85.9 | 83.4 | 1.61 | 8.4 | 8.0 |
| ss_hot, fast | 86.2 | 83.6 | 1.78 | 7.3 | 9.3 |
| ss_hot, slow | 85.4 | 82.9 | 2.03 | 9.2 | 9.3 |
| ff_hot, slow | 85.2 | 83.1 | 2.08 | 10.4 | 9.3 |

Every corner and mode meets the 84 dB row, by 1.2 to 2.7 dB. OTA1 is chopped at fs/2, so its 1/f noise
sits near the odd harmonics of fs/2; benches/post/ota1_noise.py estimates the in-band term from the
.noise spectrum of each device, with the chopped devices' density taken at those harmonics and the
unchopped devices' (cascodes, output-side chopper switches, bias cell) over the band. Without the chopper
the same devices would put 6.5 to 9.2 uV in band. What limits the SNR now is the shaped quantisation noise
(87.9 dB ideal), kT/C of Cs1 and OTA1's sampled white noise, in that order at the hot corners; g gains
2.0 to 2.8 dB at every corner, so with g = 0 every corner would miss the row.

![spectrum](model_spectrum.png)

![SNR against level](model_snr_levels.png)

## Running it

    python3 model/model.py PARAMS [--noise 0] [--cycles N] [--cosine A P | --input FILE] [--bits F] [--trace F]
        [--decisions F] [--x1-in F] [--x2-in F]

PARAMS is the model.params of a bench run. `--noise 0 --cycles 200 --cosine 0.5 50 --trace x1.txt`
runs from zero state and writes, one line a cycle, n, u, x1 and x2 (volts differential, sampled at the
end of phase 1), v, the comparator input w (less v_os) and the comparator's own decision q; `--input
FILE` takes u[n] from a file of one value a line instead. A forced run follows another loop's bit
sequence: `--decisions FILE` feeds back v[n] from a file of one 1 or 0 a line in place of q[n], and
`--x1-in FILE` and `--x2-in FILE` give the summer, integrator 2 (x1) and the resonator path (x2) that
loop's states, one value a line; integrator 1 stays the model's. From Python, `model.run(terms, cycles,
noise=False, input_path=..., trace=..., decisions=..., x1_in=..., x2_in=...)` does the same.

The `agree` command bench (model/agree.py) runs the whole transistor modulator for 20 + 200 cycles and the
model four ways on its samples: forced by dout's decisions (x1 peaks, row model_agreement), with
integrator 2 driven by the transistors' x1 (x2 peaks), with the summer and comparator given the
transistors' u, x1 and x2 at each strobe (cycles deciding against dout by more than 5 mV, row
model_decisions), and closed loop on the same input (the comparison the row made before, two bit
sequences).

`python3 model/records.py records` writes doc/model-records.md, `python3
model/records.py bitstream` the bits at tt, fast mode, -6 dBFS to build/model/bitstream.txt, and
`python3 tools/plot_model.py` the two plots above from the records run.

## Cost

One bench run at a corner and mode takes 40 to 60 s of CPU here (signoff run of commit 250d395, each
run's cost.txt): ota1_step 10 to 23 s (steps capped at 0.5 ns), int1_g 7 to 13 s, summer 9 to 12 s,
cmp_offset 4 s, the AC and noise decks 2 to 3 s together, and the two model runs in Icarus 7 to 8 s. The
ten runs of a sign-off take about 8.5 CPU-minutes, and the cg_no_x2 fault runs them again. int1_g has
since moved into the top level's loads and clocks, with the clock generator, summer and comparator: in
`signoff sim signoff/gendualmod.toml model` at ss_hot and ff_hot, fast, it took 104 and 93 s of a 196
to 200 s run, so a sign-off's model runs now take about three times as long.
