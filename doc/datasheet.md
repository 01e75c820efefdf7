# gendualmod datasheet

gendualmod is a second-order, input feed-forward, switched-capacitor delta-sigma modulator with a 1-bit
quantiser. The input is added passively at the comparator, so the integrators carry only shaped
quantisation noise and the signal transfer function is 1. A small resonator path (g = 2e-4) places the
noise-transfer zeros at the in-band optimum for OSR 128. It samples at 4 MHz (RATE high) or 1 MHz (RATE
low); RATE also scales every bias current by 4:1.

Every figure here is from transistors. Where a bench simulated ota1 from its drawn layout (Magic
extraction), with the other blocks from their schematics, the figure is marked "extracted"; where no drawn
block took part it is marked "schematic". The real-number model that gives SNR is not built yet. Each
figure names the run that made it. "signoff run" is the whole sign-off of signoff/gendualmod.toml in one
clean-clone `.ci/run` of commit fb38a26; its per-corner figures are in
[datasheet-figures.md](datasheet-figures.md).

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
| dout | out | bitstream, high for +1; changes 0.7 to 1.7 ns after clk falls (every corner) and holds until the next falling edge, so take it on clk rising |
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
| conversion error, 200-cycle mean, vin = -0.5, 0, +0.5 V | fast | 0, 0.01, 0 | 0.01 | <= 0.02 | extracted, signoff run |
| conversion error, 5 mismatch samples at tt | fast | | 0.02 | <= 0.02 | extracted, signoff run |
| OTA1 DC gain | fast / slow | 68.8 / 67.3 dB | 66.9 dB (ff_hot, slow) | >= 60 dB | extracted, signoff run |
| OTA1 unity-gain frequency, integration phase | fast / slow | 28.0 / 8.3 MHz | 6.8 MHz (ss_hot, slow) | | extracted, signoff run |
| OTA1 phase margin, integration phase | fast / slow | 83.9 / 83.7 deg | 82.3 deg (ff_cold, fast) | >= 60 deg | extracted, signoff run |
| OTA1 phase margin, hold phase | fast / slow | 81.7 / 81.6 deg | 79.3 deg (ff_cold, fast) | | extracted, signoff run |
| integrator-1 settling to 0.01 % | fast | 69.2 ns | 85.5 ns (ss_hot) | <= 100 ns | extracted, signoff run |
| integrator-1 settling to 0.01 %, 5 mismatch samples at tt | fast | | 79.7 ns | <= 100 ns | extracted, signoff run |
| integrator-1 settling to 0.01 % | slow | 241.5 ns | 283.6 ns (ss_hot) | <= 400 ns | extracted, signoff run |
| ota1 folding cascode drain-source voltage | fast / slow | 153 / 258 mV | 117 mV (ss_cold, fast) | >= 75 mV (project) | extracted, signoff run |
| int1 summing nodes through the phase-2 kick | both | 0.24 to 0.95 V | 0.23 to 0.95 V | -0.25 V to vdd (project budget) | extracted, signoff run (ota1_step) |
| OTA2 DC gain | fast / slow | 57.1 / 57.2 dB | 53.7 dB (ff_hot, slow) | | schematic, signoff run |
| OTA2 phase margin, integration phase | fast / slow | 90.0 / 88.4 deg | 87.9 deg (ff_hot, slow) | >= 60 deg | schematic, signoff run |
| start-up, cycles to common mode within 50 mV | both | 6 | 8 (ss_cold) | <= 20 | extracted, signoff run |
| comparator offset, mean + 3 sigma, 30 samples at tt | | 9.0 mV | | <= 20 mV | schematic, signoff run |
| power, -6 dBFS tone | fast | 419.1 uW | | <= 500 uW | extracted, signoff run |
| power, -6 dBFS tone | slow | 109.8 uW | | <= 150 uW (stretch 75 uW, missed) | extracted, signoff run |
| resonator coefficient g | fast / slow | +201.6 / +205.2 ppm | 179.7 to 225.4 ppm | 100 to 300 ppm (project) | extracted, signoff run |
| resonator coefficient g, 5 mismatch samples at tt | fast | | 200.1 to 202.5 ppm | 100 to 300 ppm (project) | extracted, signoff run |
| summer weight error against 1 : 8 : 12 | | 0.020 % | 0.53 % (ff_cold) | <= 5 % (project) | schematic, signoff run |
| latest dout change after clk falls | fast | 1.18 ns | 1.68 ns (ss_cold) | <= 10 ns (project) | extracted, signoff run |
| earliest dout change after clk falls | fast | 0.87 ns | 0.69 ns (ff_cold) | | extracted, signoff run |
| integrator-1 output peak, 200 cycles, vin = +/-0.5 V | fast | 405 mV | 428 mV (ss_hot) | | extracted, signoff run (conv) |
| SNR at -6 dBFS, OSR 128 | both | not built | | >= 84 dB | model, not built yet |

The conversion error of a 200-cycle mean moves in steps of 0.01, and equals the change of x1 over the
200 cycles divided by 200, plus g times the mean of x2 and the input-referred offset of integrator 1. x1
stays within about 1.7 (0.43 V differential), so the error stays at 0.02 or below unless that offset
exceeds about 8 mV.

## Supply current and power

| quantity | fast | slow | source |
|---|---|---|---|
| supply current, running, -6 dBFS | 229.4 uA | 60.2 uA | extracted, signoff run (power) |
| supply current, clock stopped in phase 2 | 217.3 uA | 57.3 uA | schematic, `make recorded` (idle) at tt |
| power delivered by the references and common-mode sources | 6.2 uW | 1.5 uW | extracted, signoff run (power) |
| ota1 with its bias cell, in ota1_ac | 188.7 uA | 50.0 uA | extracted, signoff run (ota1_ac) |
| ota2 with its bias cell, in ota2_ac | 49.2 uA | 16.1 uA | schematic, signoff run (ota2_ac) |
| clock generator | 29.0 uA | 7.3 uA | schematic, `make recorded` (clkgen_timing) at tt |
| bias bank | 14.9 uA | 3.8 uA | schematic, `make recorded` (bias_check) at tt |

The iref current is drawn from the supply and counted in the supply current. The ota1_ac and ota2_ac
currents each include a bias cell, so they do not add up to the total.

## Recorded runs

These runs are not rows of the sign-off. `make recorded` repeats them (benches/recorded.toml, schematic
netlists of every block, ota1 included); the tables at every corner are in [crossings.md](crossings.md).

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
| gap ph1 falling to ph2 rising | 4.62 | 6.64 | 5.75 | 3.93 | 3.36 |
| gap ph2 falling to ph1 rising | 4.59 | 6.60 | 5.71 | 3.91 | 3.32 |
| phc falling after ph2e rises | 1.59 | 2.31 | 1.87 | 1.38 | 1.15 |
| supply current fast / slow (uA) | 29.0 / 7.3 | 30.8 / 7.8 | 30.3 / 7.6 | 34.5 / 13.4 | 27.4 / 6.8 |

Comparator decision with a 1 mV input (cmp_decision): 0.90 ns at tt and 1.28 ns at ss_cold, against 5.8
and 7.2 ns from the strobe to phase 2; dacsel turns the reference switches 0.57 ns (tt) after phase 2
rises, with 0.52 ns between one side turning off and the other on.

Bias (bias_check): unit currents 2.49 uA (set 1) and 1.25 to 1.29 uA (set 2) at tt, fast. The
fast-to-slow ratio is 3.87 to 3.98 over the lines and corners run, so every bias scales 4:1 within 4 %.
The bias bank draws 14.9 uA fast and 3.8 uA slow at tt.

ota1 branch currents (ota1_branches, through the integrator-1 step, every corner and both modes). Each
mirror carries this fraction of its unit count times its reference current:

| mirror | units | fast | slow |
|---|---|---|---|
| tail | 16 | 0.962 to 0.999 | 0.972 to 1.006 |
| fixed loads | 20 | 0.937 to 0.954 | 0.921 to 0.947 |
| folding sinks | 8 | 0.919 to 0.947 | 0.892 to 0.937 |
| recycling mirror | 4 of the diode | 0.907 to 0.947 | 0.866 to 0.933 |

The CMFB-controlled loads carry what the CMFB sets, 0.51 to 0.71 of their unit count. The folding branch
carries at least 7.47 uA fast and 1.58 uA slow through the phase-2 kick, and the slew current is 48.1 to
58.5 uA per side fast and 12.0 to 16.9 uA slow.

Integrator 2 (int2_check): b2 = 0.332 at tt against 1/3.

Slow-mode conversion (conv_slow, 1 MHz, vin = +0.5 V, tt): the 200-cycle mean is exactly the input, and
dout changes 0.89 to 1.09 ns after clk falls.

## Crossing corners

Each block's shortest bench ran once at five crossings of the specification's ranges: ss at -40 C and
1.7 V, ff at 125 C and 1.7 V, ss at 125 C and 1.9 V, and ff at -40 C, 1.9 V and ss at 125 C, 1.7 V with
resistors and capacitors at the other extreme from the devices (`make crossings`, schematic netlists).
Every row held at every crossing: conversion error 0 at vin = +0.5 V, integrator-1 settling at most 83.6
ns fast and 273 ns slow, OTA1 gain at least 66.4 dB and phase margin at least 84.6 deg, OTA2 phase margin
at least 88.1 deg, g from 178 to 249 ppm, summer weights within 0.71 %, dout at most 1.46 ns after clk
falls. Three design figures read past their budgets there, each explained in crossings.md: the early
phase led its main phase by 0.992 ns at ff, -40 C, 1.9 V with high passives (its edges still do not
overlap), the input sampler read 152.9 ohm at 1.4 V at ss, 125 C, 1.7 V with low passives (0.31 ns on
Cs1), and the ota1 slew current was 48.1 uA as at ss_cold. Mismatch samples, start-up, power and the
extracted ota1 were not run at the crossings.

## Not yet characterised

SNR and SNDR (from the model), the agreement of model and transistors, OTA1 noise from .noise, overload
and recovery, and the RATE step with a clock change. These are listed in signoff/pending.
