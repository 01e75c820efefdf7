# gendualmod datasheet

gendualmod is a second-order, input feed-forward, switched-capacitor delta-sigma modulator with a 1-bit
quantiser. The input is added passively at the comparator, so the integrators carry only shaped
quantisation noise and the signal transfer function is 1. A small resonator path (g = 2e-4) places the
noise-transfer zeros at the in-band optimum for OSR 128. The first integrator's OTA is chopped at fs/2,
which takes its 1/f noise and offset out of the band. It samples at 4 MHz (RATE high) or 1 MHz (RATE
low); RATE also scales every bias current by 4:1.

Each figure is marked by what made it: "extracted" where a transistor bench simulated ota1 from its
drawn layout (Magic's extraction, parallel units merged) with the other blocks from their schematics,
"schematic" where no drawn block took part, and "model" where the real-number model (model/, doc/model.md)
made it from block runs at the same corner. OTA noise is always an estimate from .noise: ngspice has no
periodic noise analysis, and its devices make no noise in a transient. Each figure names the run that made
it. "signoff run" is the whole sign-off of signoff/gendualmod.toml in one clean-clone `.ci/run` of commit
828ce1d, in which every point of every row finished; its per-corner figures are in
[datasheet-figures.md](datasheet-figures.md) (`tools/datasheet_tables.py` on that run's values.csv).
Recorded runs are named with their commit.

**Read first.** Every row of the specification and every project row is met in the signoff run but one:
integrator-1 settling for the largest step of the loop (u = -1 V, v = +1) takes 106.2 ns at ss_hot in
fast mode against 100 ns. It and the plan budgets that are missed while their rows pass are listed in
signoff/pending.

## Pins

| pin | direction | description |
|---|---|---|
| vinp, vinn | in | differential input, vcm +/- vin/2, full scale +/-1 V differential |
| refp, refn | in | DAC references, 1.4 V and 0.4 V |
| vcm | in | 0.9 V, output common mode of the integrators and summer reset level |
| vcmi | in | 0.6 V, input common mode of both OTAs |
| clk | in | sampling clock, 4 MHz or 1 MHz; high is phase 1 |
| rate | in | 1 = fast (4 MHz biasing), 0 = slow (1 MHz biasing); static |
| iref | in | 5 uA reference current into the pin |
| dout | out | bitstream, high for +1; changes within 10 ns after clk falls (1.82 ns at ss_cold in the signoff run) and holds until the next falling edge, so take it on clk rising |
| vdd, vss | supply | 1.7 to 1.9 V, 0 V |

## Operating conditions

| quantity | range |
|---|---|
| supply vdd | 1.7 to 1.9 V |
| temperature | -40 to 125 C |
| clock | 4 MHz with rate = 1, 1 MHz with rate = 0, 50 % duty, edges of about 1 ns |
| input source | 1 kohm per side with 10 pF at the pin (as benched) |
| reference sources | 20 ohm with 200 pF at each pin (as benched) |

## Characteristics

Typical values are at tt, 1.8 V, 27 C. Corners are tt, ss at 1.7 V and 125 C (ss_hot) or -40 C
(ss_cold), and ff at 1.9 V and 125 C (ff_hot) or -40 C (ff_cold). Limits are the specification's, or the
project's where marked.

| parameter | mode | typical | worst over corners | limit | source |
|---|---|---|---|---|---|
| conversion error, 200-cycle mean, vin = -0.5, 0, +0.5 V | fast | 0, 0, 0 | 0.01 (ss_hot, 0 V) | <= 0.02 | extracted, signoff run |
| conversion error, 5 mismatch samples at tt | fast | | 0.01 | <= 0.02 | extracted, signoff run |
| OTA1 DC gain | fast / slow | 63.6 / 64.7 dB | 61.1 dB (ff_hot, fast) | >= 60 dB | extracted, signoff run |
| OTA1 unity-gain frequency, integration phase | fast / slow | 29.2 / 9.2 MHz | 7.0 MHz (ss_hot, slow) | | extracted, signoff run |
| OTA1 phase margin, integration phase | fast / slow | 79.3 / 78.8 deg | 77.9 deg (ff_cold, fast) | >= 60 deg | extracted, signoff run |
| OTA1 phase margin, hold phase | fast / slow | 75.7 / 74.6 deg | 73.1 deg (ff_cold, fast) | | extracted, signoff run |
| OTA1 input noise in band, with the chopper | fast / slow | 1.44 / 1.61 uV | 2.08 uV (ff_hot, slow) | | extracted, signoff run (model bench), estimate from .noise |
| OTA1 white noise density at its unity-gain frequency | fast / slow | 11.6 / 25.4 nV/sqrt(Hz) | 14.8 / 33.2 nV/sqrt(Hz) (ff_hot) | | extracted, signoff run (model bench), estimate from .noise |
| integrator-1 offset, input-referred, 5 mismatch samples at tt | fast | chopper running: -0.15 to +0.17 mV | chopper held: -1.19 to +1.24 mV | | schematic, `make offset` |
| integrator-1 settling to 0.01 %, u = -0.5 V and v = +1 from x1 = 0 (x1 steps by -0.375 V) | fast | 66.2 ns | 90.1 ns (ss_hot) | <= 100 ns | extracted, signoff run |
| integrator-1 settling to 0.01 %, largest step: u = -1 V and v = +1 from x1 = 0 (x1 steps by -0.5 V) | fast / slow | 80.2 / 279.6 ns | **106.2** / 347.5 ns (ss_hot) | <= 100 / 400 ns (project; fast missed at ss_hot) | extracted, signoff run |
| integrator-1 settling to 0.01 %, 5 mismatch samples at tt | fast | | 72.6 ns | <= 100 ns | extracted, signoff run |
| integrator-1 settling to 0.01 %, u = -0.5 V and v = +1 from x1 = 0 (x1 steps by -0.375 V) | slow | 226.2 ns | 286.1 ns (ss_hot) | <= 400 ns | extracted, signoff run |
| ota1 n cascode drain-source voltage through the kick | fast / slow | 91.5 / 177.1 mV | 83.1 mV (ss_hot, fast) | >= 75 mV (project) | extracted, signoff run |
| int1 summing nodes through the phase-2 kick | both | 0.22 to 1.03 V | 0.21 to 1.06 V | -0.25 V to vdd (project budget) | extracted, signoff run (ota1_step) |
| OTA2 DC gain | fast / slow | 57.1 / 57.2 dB | 53.7 dB (ff_hot, slow) | | schematic, signoff run |
| OTA2 phase margin, integration phase | fast / slow | 90.0 / 88.3 deg | 87.9 deg (ff_hot, slow) | >= 60 deg | schematic, signoff run |
| start-up, cycles to common mode within 50 mV | fast / slow | 9 / 6 | 12 (ss_hot, fast) | <= 20 | extracted, signoff run |
| comparator offset, mean + 3 sigma, 30 samples at tt | | 9.0 mV | | <= 20 mV | schematic, signoff run |
| power, -6 dBFS tone | fast | 468.8 uW | | <= 500 uW | extracted, signoff run |
| power, -6 dBFS tone | slow | 125.4 uW | | <= 150 uW (stretch 75 uW, missed) | extracted, signoff run |
| resonator coefficient g, integrator 1 in the top level's loads and clocks | fast / slow | +191.4 / +199.9 ppm | 171.9 to 231.1 ppm | 100 to 300 ppm (project) | extracted, signoff run |
| integrator-1 charge loss a cycle, same fit | fast / slow | -11.2 / -27.3 ppm | -560.7 (ss_hot, fast) to +242.9 ppm (ss_cold, fast) | -1000 to +1000 ppm (project) | extracted, signoff run |
| resonator coefficient g, 5 mismatch samples at tt | fast | | 191.0 to 192.9 ppm | 100 to 300 ppm (project) | extracted, signoff run |
| summer weight error against 1 : 8 : 12 | | 0.020 % | 0.066 % (ff_hot) | <= 5 % (project) | schematic, signoff run |
| latest dout change after clk falls | fast | 1.27 ns | 1.82 ns (ss_cold); 1.33 ns over 5 mismatch samples | <= 10 ns (project) | extracted, signoff run |
| earliest dout change after clk falls | fast | | 0.70 ns | | extracted, signoff run (conv) |
| integrator-1 output peak, 200 cycles, vin = -0.5, 0, +0.5 V | fast | 442 / 394 / 391 mV | 442 mV (tt, vin = -0.5 V); 450 mV over 5 mismatch samples | | extracted, signoff run (conv) |
| SNR at -6 dBFS, OSR 128 | fast / slow | 86.1 / 86.1 dB | 85.1 dB (ss_hot, slow) | >= 84 dB | model, signoff run |
| SNDR at -6 dBFS, OSR 128 | fast / slow | 85.9 / 85.9 dB | 84.9 dB (ss_hot, slow) | >= 82 dB stretch | model, signoff run |
| integrator-1 output peak, model against transistors, on the transistors' bit sequence | fast | 2.08 % | 4.31 % (ff_cold); 0.98 to 2.08 % at the other corners | <= 10 % | extracted and model, signoff run (agree) |

The first settling rows are for the step of the ota1_step bench, u = -0.5 V with v = +1 from x1 = 0. The
full-scale rows are for the largest step the loop makes, u = -1 V with v = +1 (x1 by -0.5 V; bench
ota1_step_fs): that step misses 100 ns at ss_hot in fast mode (106.2 ns), and stands in signoff/pending.

![OTA1 loop gain](ota1_loop.png)

The conversion error of a 200-cycle mean moves in steps of 0.01, and equals the change of x1 over the
200 cycles divided by 200, plus g times the mean of x2 and the input-referred offset of integrator 1. x1
stays within about 1.7 (0.43 V differential), so the error stays at 0.02 or below unless that offset
exceeds about 8 mV.

## Timing

| event | when | source |
|---|---|---|
| clock | 250 ns (rate = 1) or 1 us (rate = 0), 50 % duty; clk high is phase 1 | benches |
| sampling instant | ph1e falls, shortly after clk falls; the comparator strobes 0.11 to 0.30 ns later | schematic, `make recorded` (clkgen_timing), every corner |
| non-overlap gaps | 3.3 to 6.6 ns between ph1 and ph2 | schematic, `make recorded` (clkgen_timing), every corner |
| chopper swap | chop and chopb swap 0.60 to 1.37 ns after ph2 falls, every period; their edges start 1.49 ns or more after ph2e falls and end 2.35 ns or more before ph1 rises, while nothing switches on ota1's summing nodes or on x1 | schematic, recorded run (clkgen_timing), every corner |
| dout changes | within 10 ns after clk falls (1.82 ns at ss_cold in the signoff run), then holds to the next fall | extracted, signoff run (conv, every corner and 5 mismatch samples) |
| take dout | on clk rising, half a period after it changed | |

## Decimator

rtl/sinc3.sv is a sinc3 (CIC) decimator by 128 with 22-bit registers, in synthesisable SystemVerilog;
[decimator.md](decimator.md) is its user page. It takes the bitstream on clk rising and gives an unsigned
word, 0 to 2^21, at fs/128, where the modulator's input u (over 1 V full scale) reads 2^20 (1 + u) on
average.

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | the modulator's clock |
| rst_n | in | 1 | reset, active low |
| bs | in | 1 | the modulator's dout; 1 counts +1, 0 counts 0 |
| dout | out | 22 | the word |
| dvalid | out | 1 | high for one clock when dout holds a new word |

| register | width | rate | purpose |
|---|---|---|---|
| integrator1..3 | 22 | fs | running sums, modular |
| phase | 7 | fs | counts 0 to 127; the combs run at 127 |
| comb1_delay..comb3_delay | 22 | fs / 128 | the combs' previous values |
| dout | 22 | fs / 128 | the word |
| dvalid | 1 | fs | the strobe |

| figure | value | source |
|---|---|---|
| words equal to the reference sinc3 (direct convolution), over the project's cases and the model's bitstream | every word (failures 0) | signoff run, decimator bench (Icarus) |
| unknown outputs after reset | none (reset_failures 0) | signoff run, decimator bench (Icarus) |
| group delay, settling after reset | 190.5 input clocks, 3 words | decimator.md |
| flip-flops (Yosys) | 162 | `make decimator-lint` |
| routed on sky130hd (stock OpenROAD flow), violations after detailed routing | 0 | signoff run, flow bench |
| setup / hold slack, slow corner (ss, 100 C, 1.60 V), 5 % derate | 100.4 / 0.30 ns | `signoff sim signoff/gendualmod.toml flow` with the bs bound at 1.89 ns; the signoff run, at 1.87 ns, read the same to these digits |
| setup / hold slack, fast corner (ff, -40 C, 1.95 V), 5 % derate | 117.0 / 0.09 ns | the same two runs |

The flow's constraints ([flow.md](flow.md)): clk at 250 ns, bs arriving 0.69 to 1.89 ns after clk falls.
The kit's sky130hd library has no 125 C view; its slow view at 100 C and 1.60 V, 0.1 V under the supply's
minimum, stands for the hot corner. That is an assumption, not a simulation.

![routed decimator](decimator_layout.png)

## Signal-to-noise ratio (model)

The model runs 2000 + 2^18 cycles at -6 dBFS (tone at bin 67, Hann window, band fs/256, OSR 128), with
every term from block runs at the same corner and mode: OTA1 and OTA2 gain and feedback factor
(ota1_ac, ota2_ac), integrator-1 time constant, slew and kick (ota1_step), g (int1_g), the summer's
weights (summer), the comparator's offset (cmp_offset, nominal sample), kT/C of Cs1 and Cs2 at the
corner's temperature, and OTA1's input noise (ota1_noise, estimate from .noise). Source: signoff run
(model bench) for the row; `make model-records` (doc/model-records.md) for the sweeps, on the same terms.

| corner | SNR fast (dB) | SNR slow (dB) | SNR with g = 0, fast / slow (dB) | OTA1 in band, fast / slow (uV) | OTA1 sampled white, fast / slow (uV) |
|---|---|---|---|---|---|
| tt | 86.1 | 86.1 | 83.9 / 83.7 | 1.44 / 1.61 | 6.8 / 8.4 |
| ss_hot | 85.9 | 85.1 | 83.3 / 83.6 | 1.78 / 2.03 | 7.3 / 9.2 |
| ss_cold | 86.6 | 86.6 | 84.0 / 83.6 | 1.21 / 1.37 | 5.7 / 7.0 |
| ff_hot | 85.7 | 85.2 | 83.7 / 82.9 | 1.83 / 2.08 | 8.3 / 10.4 |
| ff_cold | 86.9 | 86.0 | 84.4 / 83.4 | 1.22 / 1.41 | 6.4 / 7.9 |
| limit | 84 | 84 | | | |

Both OTA1 terms are estimates from .noise and are referred to the input. The in-band term is the
unchopped devices' noise over the band plus the chopped devices' density near the odd harmonics of
fs/2 (benches/post/ota1_noise.py); the same devices would put 6.5 to 9.2 uV in band without the chopper.
kT/C of Cs1 is 7.1 uV at -40 C, 8.0 uV at 27 C and 9.3 uV at 125 C. SNDR lies within 0.5 dB of SNR at
-6 dBFS (harmonics 96.9 dB or more below the tone). The resonator gains 1.5 to 3.0 dB: with g = 0 the
row would be missed at every corner and mode but ss_cold and ff_cold in fast mode (84.0 and 84.4 dB). Peak SNR at tt is 86.4 dB (fast) and 86.6 dB (slow) at -5 dBFS;
at 0 dBFS the loop overloads and SNR falls to 50.3 dB (`make model-records` at commit c08af15,
[model-records.md](model-records.md), which also holds the SNR with the comparator offset at +-3 sigma:
85.1 to 87.1 dB). The model bench prints each device group's share of both OTA1
terms at every corner and mode (input pair, folding sinks, loads, cascodes, chopper switches, CMFB, bias
cell).

![model spectrum](model_spectrum.png)

![SNR and SNDR against input level](model_snr_levels.png)

## Agreement of model and transistors

The agree bench runs the whole modulator in fast mode from zero state for 20 + 200 cycles with u = 0.5
cos(2 pi fs/50 t) through the input's source impedance. The model, noise off, then runs on the same
sampled input and on the transistors' own decisions read from dout, from their x1 and x2 at cycle 20, and
the x1 peaks over the 200 cycles after it are compared (row model_agreement). Given the transistors' u,
x1 and x2 at each strobe, the model's summer and comparator decided against dout by more than 5 mV in 0
cycles at every corner (row model_decisions). Signoff run, agree bench:

| corner | error (%) |
|---|---|
| tt | 2.08 |
| ss_hot | 1.58 |
| ss_cold | 1.69 |
| ff_hot | 0.98 |
| ff_cold | 4.31 |
| limit | 10 |

The plot below is of the agree run at tt in the signoff run (`tools/plot_agree.py`):
the model follows the transistors' x1 from cycle 20, with v taken from dout.

![x1 of model and transistors](agree_x1.png)

## Supply current and power

| quantity | fast | slow | source |
|---|---|---|---|
| supply current, running, -6 dBFS | 256.5 uA | 68.7 uA | extracted, signoff run (power) |
| power delivered by the references and common-mode sources | 7.2 uW | 1.7 uW | extracted, signoff run (power) |
| ota1 with its bias cell, in ota1_ac | 207.1 to 216.3 uA (211.8 at tt) | 56.2 to 59.6 uA (57.4 at tt) | extracted, signoff run (ota1_ac) |
| ota2 with its bias cell, in ota2_ac | 49.1 uA | 16.1 uA | schematic, signoff run (ota2_ac) |
| clock generator, chopper clock included | 32.5 uA | 8.1 uA | schematic, recorded run (clkgen_timing) at tt |
| bias bank | 14.8 uA | 3.8 uA | schematic, `make recorded` (bias_check) at tt, ss_cold and ff_hot |

The iref current is drawn from the supply and counted in the supply current. The ota1_ac and ota2_ac
currents each include a bias cell, so they do not add up to the total.

## Figure of merit

Schreier's figure of merit, FoM = SNDR + 10 log10(bandwidth / power), with the model's SNDR at -6 dBFS
and the transistors' power at tt (both from the signoff run), bandwidth fs/256:

| mode | SNDR (model) | bandwidth | power (extracted) | FoM |
|---|---|---|---|---|
| fast | 85.9 dB | 15.6 kHz | 468.8 uW | 161.1 dB |
| slow | 85.9 dB | 3.9 kHz | 125.4 uW | 160.8 dB |

The SNDR is at -6 dBFS, not at the peak, and it carries OTA1's noise as an estimate from .noise.

## Area by block

Only ota1 is drawn; every other figure is an estimate from the netlists: the sum of MIM capacitor areas
(W x L) times 1.3 for spacing, plus the sum of transistor gate areas (W x L) times 15, the ratio of the
first drawn ota1's area to its own device areas (20058 um2 against 1310 um2). The drawn ota1 now reaches
5.2 times (15266 um2 against 2932 um2), so these estimates are likely high. The decimator's figure is the
flow's die. None of the estimates comes from a drawing.

| block | MIM area (um2) | gate area (um2) | area (um2) | source |
|---|---|---|---|---|
| ota1 with its CMFB capacitors | 1233 | 1699 | 15266 | drawn (layout/ota1.tcl), `signoff run signoff/ota1.toml` |
| int1 capacitors and switches | 10236 | 106 | 14900 | estimate |
| int2 with ota2 | 2117 | 167 | 5300 | estimate |
| summer | 1193 | 42 | 2200 | estimate |
| comparator and dacsel | 0 | 20 | 300 | estimate |
| clock generator, chopper clock included | 0 | 50 | 750 | estimate |
| bias bank | 1947 | 200 | 5500 | estimate |
| modulator | | | 44200 | sum of the above |
| sinc3 decimator | | | 24300 | flow's die, 156 um square (not placed beside the modulator) |

## Recorded runs

These runs are not rows of the sign-off. `make recorded` repeats them (benches/recorded.toml, schematic
netlists of every block, ota1 included); the tables at every corner are in [crossings.md](crossings.md).
The clock generator, bias, ota1 branch, overload, RATE-step and slow-mode conversion runs below are
of commit 250d395; the switch and comparator runs are of the first landing, whose blocks did not change.

Switch on-resistance (ron), in ohms, with 10 uA through each closed switch:

| switch | use | level | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| sw_boot | input sampler | 0.4 V | 87 | 128 | 84 | 95 | 64 |
| sw_boot | input sampler | 1.4 V | 96 | 146 | 97 | 104 | 69 |
| sw_tg_lvt | Cs1 and Cs2 top plates on vcmi | 0.6 V | 340 | 570 | 403 | 315 | 222 |
| sw_sum | Cs1 top plate to the summing node | 0.1 V | 45 | 65 | 42 | 49 | 34 |
| sw_sum | Cs1 top plate to the summing node | 1.2 V | 382 | 483 | 425 | 229 | 252 |
| sw_ref | Cs1 bottom plate to refn | 0.4 V | 109 | 171 | 108 | 112 | 77 |
| sw_ref | Cs1 bottom plate to refp | 1.4 V | 202 | 255 | 205 | 210 | 161 |
| sw_tg_lvt | Cg, int2 and summer plates | 0.9 V | 578 | 1136 | 2015 | 407 | 305 |

Clock generator (clkgen_timing), in ns:

| quantity | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| strobe after ph1e falls | 0.16 | 0.18 | 0.30 | 0.11 | 0.13 |
| ph1e falling to ph1 falling | 1.40 | 1.96 | 1.78 | 1.19 | 1.01 |
| gap ph1 falling to ph2 rising | 4.63 | 6.64 | 5.75 | 3.93 | 3.36 |
| gap ph2 falling to ph1 rising | 4.59 | 6.61 | 5.72 | 3.91 | 3.33 |
| phc falling after ph2e rises | 1.59 | 2.31 | 1.87 | 1.37 | 1.14 |
| chop swap after ph2 falls | 0.82 to 0.86 | 1.06 to 1.18 | 1.19 to 1.37 | 0.61 to 0.66 | 0.60 to 0.64 |
| chop edges start after ph2e falls, at least | 2.01 | 2.77 | 2.65 | 1.63 | 1.49 |
| chop edges end before ph1 rises, at least | 3.28 | 4.91 | 3.73 | 2.92 | 2.35 |
| chop and chopb skew | 0.04 | 0.12 | 0.12 | 0.05 | 0.03 |
| supply current fast / slow (uA) | 32.5 / 8.1 | 34.5 / 8.7 | 34.0 / 8.5 | 39.8 / 16.2 | 30.7 / 7.7 |

These are `signoff sim benches/recorded.toml clkgen_timing` at every corner on commit 250d395, with 0.45 pF
on each chopper clock, except the four chop rows, which come from the same bench at every corner on the
divider clocked by ph2 (the commit that moved it there); chop toggled once in every period at every
corner and rate, and after a supply ramp from 0 V.

Comparator decision with a 1 mV input (cmp_decision): 0.90 ns at tt and 1.28 ns at ss_cold, against 5.8
and 7.2 ns from the strobe to phase 2; dacsel holds Cs1's bottom plates on vcm for 9.5 ns at tt (5.5 to
16.2 ns over the corners) and turns the reference switches 0.18 to 0.40 ns after the vcm switches open
(`signoff sim benches/recorded.toml cmp_decision`, five corners, commit 88db171); the hand-over between
the two reference sides keeps 0.52 ns between one side turning off and the other on.

Bias (bias_check, tt, ss_cold and ff_hot, commit 250d395): unit currents 2.46 to 2.47 uA (set 1) and
1.24 to 1.29 uA (set 2) at tt, fast. The fast-to-slow ratio is 3.83 to 3.98 over the lines and corners
run; vbpc1 at ss_cold (3.83) lies 4.3 % under 4:1, outside the 4 % budget, since its reference moved to
pfet W 1 L 4 with OTA1's new units. The bias bank draws 14.8 uA fast and 3.8 uA slow at tt.

ota1 branch currents (`signoff sim benches/recorded.toml ota1_branches` on commit 250d395, schematic,
through the integrator-1 step, every corner and both modes). Each mirror is one device with mult, and
carries this fraction of its unit count times its reference current:

| mirror | units | fast | slow |
|---|---|---|---|
| tail MT | 32 | 0.971 to 0.998 | 0.989 to 1.001 |
| folding sinks MF | 40 a side | 0.972 to 0.975 | 0.969 to 0.975 |

At rest each n cascode carries 52.9 to 56.5 uA fast and 13.8 to 14.6 uA slow. Through the phase-2 kick
and the slew that follows, the cascode of the starved side falls to 0.8 to 5.0 uA fast and 0.005 to 0.11
uA slow for a few nanoseconds, while the other side keeps 10.3 to 11.8 uA fast: the folding branch is
nearly off on one side, which row ota1_fold_branch (fast mode) also shows. Slew reads 24.0 to 33.6 V/us
fast and 6.7 to 9.3 V/us slow on x1.

Integrator 2 (int2_check): b2 = 0.332 at tt against 1/3.

Slow-mode conversion (conv_slow, 1 MHz, vin = +0.5 V, tt, commit 250d395): the 200-cycle mean is exactly
the input, x1 peaks at 373 mV, and dout changes 0.89 to 1.15 ns after clk falls.

Overload and recovery (`signoff sim benches/recorded.toml overload --corner tt`, which `make overload` runs;
schematic netlists, fast, commit 250d395): with a -6 dBFS tone at fs/50, then +1.2 V differential (1.2
times full scale) for 50 cycles, then the tone again, the loop kept converting through the overload (bit
mean 0.96). x1 reached 1506 mV and x2 1720 mV (x2 at its rail) against normal peaks of 390 and 152 mV,
and both were back inside their normal peaks 20 cycles after the overload ended.

RATE step (`signoff sim benches/recorded.toml rate_step --corner tt`, which `make rate_step` runs; schematic
netlists, vin = 0.5 V, commit 250d395): from fast mode to slow mode with the
clock changing from 250 ns to 1 us on a cycle boundary, and back, the mean of the next 200 bits was within
0.02 of the input from the first cycle after each step (0 cycles both ways). The shortest phase pulses
were 120.8 ns fast and 495.8 ns slow, and the two phases never overlapped.

## Crossing corners

Each block's shortest bench ran once at five crossings of the specification's ranges: ss at -40 C and
1.7 V, ff at 125 C and 1.7 V, ss at 125 C and 1.9 V, and ff at -40 C, 1.9 V and ss at 125 C, 1.7 V with
resistors and capacitors at the other extreme from the devices (`make crossings`, schematic netlists).
OTA1's benches ran again there for the chopped OTA1 (commit 250d395): settling at most 83.3 ns fast and
277.9 ns slow, gain at least 60.4 dB and phase margin at least 79.3 deg, while the n cascode's
drain-source voltage reads 24.4 to 41.5 mV in fast mode against the project's 75 mV. Those runs predate
dacsel's vcm window (commit 6a8341e), which brought the sign-off corners to 83.1 mV or more, and were not
run again with it. The other blocks' runs are of the first landing (conversion error 0 at vin = +0.5 V, OTA2
phase margin at least 88.1 deg, g from 178 to 249 ppm, summer weights within 0.71 %, dout at most 1.46 ns
after clk falls) and were not run again. The tables are in [crossings.md](crossings.md). Mismatch
samples, start-up, power and the extracted ota1 were not run at the crossings.

## Open items

signoff/pending lists what is not met, each with its reason; the closing figures are above.

| item | figure | status |
|---|---|---|
| ota1 n cascode drain-source voltage through the kick | 83.1 mV or more at every corner and mode (extracted) | met with the vcm window; settling at ss_hot 90.1 ns, outside the 10 % slew-budget margin |
| integrator-1 settling, largest step (u = -1 V, v = +1), fast | 106.2 ns at ss_hot; 63.5 to 94.6 ns at the other corners (extracted) | missed at ss_hot; a drawn phase-2-timed boost meets it but fails other rows, and is not taken (design notes) |
| simulation cost | see the README | budget not met |
| plan budgets: clock generator current, OTA1 white noise at the hot corners, fast-mode power 460 uW, bias rate ratio | see signoff/pending | missed while their rows pass |
| OTA2 noise, overload and RATE step at other corners, the crossings of the model | | not run |
