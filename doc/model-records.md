# Model records

Every figure below comes from one run of

    python3 model/records.py records --config signoff/gendualmod.toml --out build/model/records --page doc/model-records.md

which runs the model command bench at each corner and mode and then the real-number model
(model/gendualmod_model.sv) on each bench's terms, with seed 1 and 2000 + 2^18 cycles. A cell reads
"failed" where its run gave no figure; the reasons are listed under the tables.

## SNR and SNDR against input level, tt

| level (dBFS) | SNR fast (dB) | SNDR fast (dB) | SNR slow (dB) | SNDR slow (dB) |
|---|---|---|---|---|
| -100 | -12.4 | -12.4 | -12.4 | -12.4 |
| -95 | -9.2 | -9.2 | -8.6 | -8.6 |
| -90 | -4.0 | -4.0 | -4.4 | -4.4 |
| -85 | 0.8 | 0.8 | 0.8 | 0.8 |
| -80 | 5.4 | 5.4 | 6.0 | 6.0 |
| -75 | 10.9 | 10.9 | 10.9 | 10.9 |
| -70 | 15.9 | 15.8 | 16.1 | 16.0 |
| -65 | 20.7 | 20.4 | 20.8 | 20.4 |
| -60 | 25.6 | 25.2 | 25.8 | 25.5 |
| -55 | 30.6 | 30.4 | 30.8 | 30.5 |
| -50 | 35.4 | 35.4 | 35.5 | 35.4 |
| -45 | 40.2 | 40.1 | 40.3 | 40.3 |
| -40 | 45.6 | 45.6 | 45.7 | 45.7 |
| -35 | 50.7 | 50.7 | 50.8 | 50.8 |
| -30 | 55.6 | 55.5 | 55.7 | 55.7 |
| -25 | 60.8 | 60.7 | 60.8 | 60.8 |
| -20 | 65.8 | 65.8 | 65.9 | 65.8 |
| -15 | 70.6 | 70.6 | 70.8 | 70.8 |
| -10 | 75.5 | 75.5 | 75.7 | 75.7 |
| -5 | 80.4 | 80.4 | 80.5 | 80.4 |
| 0 | 50.4 | 48.7 | 50.2 | 48.5 |

## SNR at -6 dBFS with the comparator offset at +-3 sigma (9.03 mV)

The offset is the 3 sigma of the 30-sample cmp_offset row at tt; "nominal" is the bench's own
figure with the offset of the nominal sample, and g = 0 is the bench's figure without the resonator.

| corner | mode | nominal (dB) | +3 sigma (dB) | -3 sigma (dB) | g = 0 (dB) |
|---|---|---|---|---|---|
| tt | fast | 79.4 | 79.6 | 79.4 | 78.7 |
| tt | slow | 79.6 | 79.5 | 79.6 | 78.9 |
| ss_hot | fast | 78.2 | 78.2 | 78.2 | 77.6 |
| ss_hot | slow | 78.7 | 78.7 | 78.7 | 77.8 |
| ss_cold | fast | 80.4 | 80.5 | 80.4 | 79.6 |
| ss_cold | slow | 80.5 | 80.2 | 80.1 | 79.2 |
| ff_hot | fast | 78.2 | 78.2 | 78.2 | 77.8 |
| ff_hot | slow | 78.8 | 78.9 | 79.0 | 78.4 |
| ff_cold | fast | 80.8 | 80.7 | 80.7 | 79.8 |
| ff_cold | slow | 80.5 | 80.3 | 80.2 | 79.7 |

## Failures

None: every run gave its figures.
