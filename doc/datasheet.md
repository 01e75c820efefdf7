# gendualmod datasheet

gendualmod is a second-order, input feed-forward, switched-capacitor delta-sigma modulator with a 1-bit
quantiser. The input is added passively at the comparator, so the integrators carry only shaped
quantisation noise and the signal transfer function is 1. A small resonator path (g = 2e-4) places the
noise-transfer zeros at the in-band optimum for OSR 128. It samples at 4 MHz (RATE high) or 1 MHz (RATE
low); RATE also scales every bias current by 4:1.

Every figure here is from transistor schematics with junction areas and estimated wire loads, marked
"schematic"; no block is drawn or extracted yet, and the real-number model that gives SNR is not built
yet. Each figure names the run that made it.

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
| dout | out | bitstream, high for +1; changes 0.9 to 1.9 ns after clk falls and holds until the next falling edge, so take it on clk rising |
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

Typical values are at tt, 1.8 V, 27 C. Limits are the specification's. "signoff run" is the whole
sign-off of signoff/gendualmod.toml; its per-corner figures are in [datasheet-figures.md](datasheet-figures.md).

| parameter | mode | typical | worst over corners | limit | source |
|---|---|---|---|---|---|
| conversion error, 200-cycle mean, vin = -0.5, 0, +0.5 V | fast | 0, 0.01, 0 | 0.01 | <= 0.02 | schematic, signoff run |
| conversion error, 5 mismatch samples | fast | | 0.02 | <= 0.02 | schematic, signoff run |
| OTA1 DC gain | fast / slow | 69.7 / 68.0 dB | see figures | >= 60 dB | schematic, signoff run |
| OTA1 phase margin, integration phase | fast / slow | 86.0 / 83.5 deg | see figures | >= 60 deg | schematic, signoff run |
| OTA1 phase margin, hold phase | fast | 79.3 deg | | | schematic, ota1_ac at tt |
| integrator-1 settling to 0.01 % | fast | 70.6 ns | see figures | <= 100 ns | schematic, signoff run |
| integrator-1 settling to 0.01 % | slow | 264 ns | see figures | <= 400 ns | schematic, signoff run |
| OTA2 phase margin | fast / slow | 89.0 / 89.1 deg | see figures | >= 60 deg | schematic, signoff run |
| start-up, cycles to common mode within 50 mV | both | 9 | see figures | <= 20 | schematic, signoff run |
| comparator offset, mean + 3 sigma, 30 samples | | 9.1 mV | | <= 20 mV | schematic, signoff run |
| power, -6 dBFS tone | fast | 370 uW | | <= 500 uW | schematic, signoff run |
| power, -6 dBFS tone | slow | 93 uW | | <= 150 uW (stretch 75 uW, missed) | schematic, signoff run |
| resonator coefficient g | both | +200 ppm | see figures | 100 to 300 ppm (project) | schematic, signoff run |
| summer weight error against 1 : 8 : 12 | | 0.020 % | 0.53 % (ff_cold) | <= 5 % (project) | schematic, signoff run |
| latest dout change after clk falls | fast | 1.22 ns | 1.87 ns (ss_cold) | <= 10 ns (project) | schematic, signoff run |
| SNR at -6 dBFS, OSR 128 | both | not built | | >= 84 dB | model, not built yet |

The conversion error of a 200-cycle mean moves in steps of 0.01, and equals the change of x1 over the
200 cycles divided by 200, plus g times the mean of x2 and the input-referred offset of integrator 1. x1
stays within about 1.7 (0.43 V differential), so the error stays at 0.02 or below unless that offset
exceeds about 8 mV.

## Supply current and power

| quantity | fast | slow | source |
|---|---|---|---|
| supply current, running, -6 dBFS | 204 uA | 51 uA | schematic, signoff run (power) |
| supply current, clock stopped in phase 2 | 193 uA | 48 uA | schematic, `make recorded` (idle) at tt |
| power delivered by the references and common-mode sources | 3.4 uW | 0.9 uW | schematic, signoff run (power) |

The iref current is drawn from the supply and counted in the supply current.

## Recorded runs

Switch on-resistance (`make recorded`, ron), in ohms, 10 uA through each closed switch:

| switch | use | level | tt | ss_cold |
|---|---|---|---|---|
| sw_boot | input sampler | 0.4 / 0.9 / 1.4 V | 87 / 92 / 96 | 84 / 91 / 97 |
| sw_tg_lvt | Cs1 and Cs2 top plates on vcmi | 0.6 V | 340 | 403 |
| sw_sum | Cs1 top plate to the summing node | 0.1 / 0.6 / 1.2 V | 45 / 68 / 383 | 42 / 79 / 425 |
| sw_ref | Cs1 bottom plate to refn / refp | 0.4 / 1.4 V | 109 / 202 | 108 / 205 |
| sw_tg_lvt | Cg, int2 and summer plates | 0.4 / 0.9 / 1.4 V | 275 / 578 / 742 | 276 / 2015 / 750 |

Clock generator (`make recorded`, clkgen_timing), in ns:

| quantity | tt | ff_cold | ss_cold |
|---|---|---|---|
| strobe after ph1e falls | 0.16 | 0.13 | 0.30 |
| ph1e falling to ph1 falling | 1.40 | 1.01 | 1.78 |
| gap ph1 falling to ph2 rising | 4.62 | 3.36 | 5.75 |
| gap ph2 falling to ph1 rising | 4.59 | 3.32 | 5.71 |
| phc falling after ph2e rises | 1.59 | 1.15 | 1.87 |
| supply current fast / slow (uA) | 29.0 / 7.3 | 27.4 / 6.8 | 30.3 / 7.6 |

Comparator decision with a 1 mV input (`make recorded`, cmp_decision): 0.90 ns at tt and 1.28 ns at
ss_cold, against 5.8 and 7.2 ns from the strobe to phase 2; dacsel turns the reference switches 0.57 ns
(tt) after phase 2 rises, with 0.52 ns between one side turning off and the other on.

Bias (`make recorded`, bias_check): unit currents 2.49 uA (set 1) and 1.25 to 1.29 uA (set 2) at tt,
fast; the fast-to-slow ratio is 3.87 to 3.98 over the lines and corners run. The bias bank draws 14.9 uA
fast and 3.8 uA slow at tt.

Integrator 2 (`make recorded`, int2_check): b2 = 0.332 at tt against 1/3.

## Not yet characterised

SNR and SNDR (from the model), the agreement of model and transistors, noise from .noise, overload and
recovery, the RATE step with a clock change, and every figure of the drawn integrator-1 core. These are
listed in signoff/pending.
