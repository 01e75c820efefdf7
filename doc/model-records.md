# Model records

Every figure below comes from one run of

    python3 model/records.py records --config signoff/gendualmod.toml --out build/model/records --page doc/model-records.md

which runs the model command bench at each corner and mode and then the real-number model
(model/gendualmod_model.sv) on each bench's terms, with seed 1 and 2000 + 2^18 cycles. A cell reads
"failed" where its run gave no figure; the reasons are listed under the tables.

## SNR and SNDR against input level, tt

| level (dBFS) | SNR fast (dB) | SNDR fast (dB) | SNR slow (dB) | SNDR slow (dB) |
|---|---|---|---|---|
| -100 | -10.3 | -10.3 | -11.2 | -11.3 |
| -95 | -3.4 | -3.5 | -4.3 | -4.3 |
| -90 | -1.5 | -1.5 | 0.5 | 0.5 |
| -85 | 7.7 | 7.6 | 7.0 | 6.9 |
| -80 | 13.7 | 13.6 | 13.6 | 13.6 |
| -75 | 18.6 | 18.6 | 18.5 | 18.5 |
| -70 | 24.0 | 24.0 | 23.5 | 23.4 |
| -65 | 28.2 | 26.4 | 28.4 | 26.5 |
| -60 | 32.8 | 31.3 | 32.8 | 31.2 |
| -55 | 38.6 | 37.5 | 38.0 | 36.9 |
| -50 | 42.4 | 42.2 | 42.1 | 41.8 |
| -45 | 46.1 | 46.1 | 45.2 | 45.1 |
| -40 | 53.3 | 53.1 | 53.3 | 53.1 |
| -35 | 58.0 | 58.0 | 57.9 | 57.8 |
| -30 | 63.4 | 63.2 | 62.6 | 62.6 |
| -25 | 68.4 | 68.3 | 68.2 | 68.1 |
| -20 | 73.6 | 73.5 | 73.3 | 73.2 |
| -15 | 78.6 | 78.5 | 78.3 | 78.2 |
| -10 | 83.1 | 82.9 | 82.7 | 82.6 |
| -5 | 86.4 | 86.2 | 86.6 | 86.3 |
| 0 | 50.3 | 48.5 | 50.4 | 48.5 |

## SNR at -6 dBFS with the comparator offset at +-3 sigma (9.03 mV)

The offset is the 3 sigma of the 30-sample cmp_offset row at tt; "nominal" is the bench's own
figure with the offset of the nominal sample, and g = 0 is the bench's figure without the resonator.

| corner | mode | nominal (dB) | +3 sigma (dB) | -3 sigma (dB) | g = 0 (dB) |
|---|---|---|---|---|---|
| tt | fast | 86.2 | 86.4 | 86.4 | 84.0 |
| tt | slow | 85.7 | 85.9 | 86.1 | 83.7 |
| ss_hot | fast | 86.0 | 85.7 | 86.1 | 83.6 |
| ss_hot | slow | 85.5 | 85.1 | 85.6 | 83.1 |
| ss_cold | fast | 86.3 | 86.8 | 87.1 | 84.2 |
| ss_cold | slow | 86.3 | 86.6 | 86.8 | 83.8 |
| ff_hot | fast | 85.4 | 85.8 | 85.3 | 83.3 |
| ff_hot | slow | 85.5 | 85.2 | 85.1 | 83.4 |
| ff_cold | fast | 86.8 | 86.5 | 86.4 | 83.8 |
| ff_cold | slow | 86.6 | 86.2 | 86.2 | 84.3 |

## Failures

None: every run gave its figures.
