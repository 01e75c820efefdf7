# Model records

Every figure below comes from one run of

    python3 model/records.py records --config signoff/gendualmod.toml --out build/model/records --page doc/model-records.md

which runs the model command bench at each corner and mode and then the real-number model
(model/gendualmod_model.sv) on each bench's terms, with seed 1 and 2000 + 2^18 cycles. A cell reads
"failed" where its run gave no figure; the reasons are listed under the tables.

## SNR and SNDR against input level, tt

| level (dBFS) | SNR fast (dB) | SNDR fast (dB) | SNR slow (dB) | SNDR slow (dB) |
|---|---|---|---|---|
| -100 | -12.1 | -12.0 | -9.6 | -9.5 |
| -95 | -5.1 | -5.0 | -4.6 | -4.5 |
| -90 | 0.7 | 0.8 | 0.4 | 0.5 |
| -85 | 7.9 | 7.8 | 6.7 | 6.7 |
| -80 | 14.0 | 14.0 | 13.6 | 13.6 |
| -75 | 19.0 | 19.1 | 18.5 | 18.4 |
| -70 | 24.3 | 24.3 | 23.0 | 23.1 |
| -65 | 29.0 | 26.9 | 28.0 | 26.3 |
| -60 | 33.2 | 31.7 | 32.6 | 31.2 |
| -55 | 38.5 | 37.4 | 38.0 | 37.1 |
| -50 | 42.6 | 42.4 | 42.0 | 41.8 |
| -45 | 46.4 | 46.5 | 46.1 | 46.2 |
| -40 | 53.0 | 53.0 | 53.0 | 52.9 |
| -35 | 57.9 | 57.9 | 57.5 | 57.6 |
| -30 | 63.2 | 63.2 | 62.6 | 62.6 |
| -25 | 68.6 | 68.6 | 68.2 | 68.3 |
| -20 | 73.4 | 73.5 | 73.0 | 73.0 |
| -15 | 78.4 | 78.4 | 78.0 | 78.0 |
| -10 | 83.0 | 83.1 | 82.7 | 82.7 |
| -5 | 86.8 | 86.4 | 86.5 | 86.1 |
| 0 | 50.1 | 48.5 | 50.1 | 48.5 |

## SNR at -6 dBFS with the comparator offset at +-3 sigma (9.03 mV)

The offset is the 3 sigma of the 30-sample cmp_offset row at tt; "nominal" is the bench's own
figure with the offset of the nominal sample, and g = 0 is the bench's figure without the resonator.

| corner | mode | nominal (dB) | +3 sigma (dB) | -3 sigma (dB) | g = 0 (dB) |
|---|---|---|---|---|---|
| tt | fast | 85.8 | 86.2 | 86.8 | 83.7 |
| tt | slow | 85.9 | 86.3 | 86.2 | 83.4 |
| ss_hot | fast | 86.2 | 85.5 | 85.9 | 83.6 |
| ss_hot | slow | 85.4 | 85.2 | 85.6 | 82.9 |
| ss_cold | fast | 86.3 | 86.7 | 86.8 | 83.7 |
| ss_cold | slow | 86.4 | 86.1 | 86.3 | 83.8 |
| ff_hot | fast | 85.7 | 85.7 | 85.3 | 83.1 |
| ff_hot | slow | 85.2 | 85.4 | 84.9 | 83.1 |
| ff_cold | fast | 86.7 | 86.2 | 86.8 | 83.9 |
| ff_cold | slow | 86.2 | 86.3 | 86.4 | 83.3 |

## Failures

None: every run gave its figures.
