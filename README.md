# gendualmod

gendualmod is a second-order switched-capacitor delta-sigma modulator for industrial and automotive sensor
interfaces, on SKY130 1.8 V devices and cap_mim_m3_1 capacitors. It runs at fs = 4 MHz or 1 MHz, chosen by
the RATE pin, which also scales every bias current by 4:1. The input is fed forward passively to the
comparator, so neither integrator carries the signal and the signal transfer is flat. Full scale is
+/-1 V differential, the supply is 1.7 to 1.9 V and the temperature range is -40 to 125 C. The clock,
the references and the 5 uA reference current come from outside.

```
            vinp, vinn (u) --------------------------------------------------+
                 |                                                           |
                 v                                                           v
          +--------------+    x1    +--------------+    x2    +----------------------------+
          |     int1     |----+---->|     int2     |----+---->|  summer (passive)          |
          | Cs1 2p       |    |     | Cs2 0.5p     |    |     |  u : x1 : x2 = 1 : 8 : 12  |
          | Ci1 8p, ota1 |    +-----|--------------|----|---->|  w = u + 2 x1 + x2         |
          +--------------+          | Ci2 1.5p,ota2|    |     +----------------------------+
             ^       ^              +--------------+    |                  |
             |       +--------- Cg: x1 -= g x2 ---------+                  v
     refp,   |                                                    +-----------------+
     refn  +--------+                     q                       |  cmp: StrongARM |
           | dacsel |<--------------------------------------------|  + SR latch     |--> dout
           +--------+                                             +-----------------+

   clk --> clkgen --> ph1, ph1e, ph2, ph2e, phc        iref, rate --> bias (4:1) --> ota1, ota2
```

## Results

Every figure below comes from one clean-clone `.ci/run` of commit fb38a26 on this machine, which runs
`signoff run signoff/gendualmod.toml` and `signoff run signoff/ota1.toml` whole, unless the row names
another run. "extracted" means that the bench simulated ota1 from its drawn layout (Magic extraction) with
every other block from its schematic; "schematic" means no drawn block took part. signoff prints "met on the
schematic" for every row of gendualmod.toml, a configuration of kind models; the run folders' netlists
show which cells were extracted, and [doc/datasheet-figures.md](doc/datasheet-figures.md) marks each
table from them. Crossing corners are in [doc/crossings.md](doc/crossings.md).

| figure | typical (tt, 1.8 V, 27 C) | worst over corners and samples | limit | from |
|---|---|---|---|---|
| conversion error, vin = -0.5, 0, +0.5 V, fast mode | 0, 0.01, 0 | 0.01 (every corner); 0.02 over 5 mismatch samples | <= 0.02 | extracted |
| OTA1 DC gain, fast / slow | 68.8 / 67.3 dB | 66.9 dB (ff_hot, slow) | >= 60 dB | extracted |
| OTA1 phase margin, integration phase, fast / slow | 83.9 / 83.7 deg | 82.3 deg (ff_cold, fast) | >= 60 deg | extracted |
| integrator-1 settling to 0.01 %, fast / slow | 69.2 / 241.5 ns | 85.5 / 283.6 ns (ss_hot); 79.7 ns fast over 5 mismatch samples | <= 100 / 400 ns | extracted |
| OTA2 phase margin, integration phase | 90.0 / 88.4 deg | 87.9 deg (ff_hot, slow) | >= 60 deg | schematic |
| start-up, cycles until both common modes stay within 50 mV | 6 | 8 (ss_cold) | <= 20 | extracted |
| comparator offset, untrimmed, mean + 3 sigma of 30 samples | 9.0 mV | | <= 20 mV | schematic |
| power, -6 dBFS tone, fast / slow | 419.1 / 109.8 uW | | <= 500 / 150 uW (slow stretch 75, missed) | extracted |
| resonator coefficient g (project row) | +201.6 ppm fast, +205.2 slow | 179.7 to 225.4 ppm; 200.1 to 202.5 over 5 mismatch samples | 100 to 300 ppm | extracted |
| summer weight error against 1 : 8 : 12 (project row) | 0.020 % | 0.53 % (ff_cold); 0.069 % over 5 samples | <= 5 % | schematic |
| latest dout change after clk falls (project row) | 1.18 ns | 1.68 ns (ss_cold) | <= 10 ns | extracted |
| ota1 folding cascode drain-source voltage (project row) | 153 mV fast | 117 mV (ss_cold, fast) | >= 75 mV | extracted |
| ota1 DRC, LVS, gain on its own | DRC clean, LVS match | 66.9 to 69.4 dB | >= 60 dB | extracted; `signoff run signoff/ota1.toml` (SIGNOFF PASS) |
| ota1 area | 20058 um2 | | reported | drawn |
| SNR and SNDR at -6 dBFS, OSR 128 | not built | | >= 84 dB (SNDR stretch 82) | model, not built yet |
| model agreement, decimator, flow | not built | | | listed in `signoff/pending` |

The whole sign-off of gendualmod.toml ends SIGNOFF OPEN: 20 of its 29 rows pass, and the nine that fail
are the model's, the decimator's and the flow's, which are not built yet and stand in `signoff/pending`.
ota1.toml ends SIGNOFF PASS.

### Simulation cost

| quantity | this tree | first landing | budget |
|---|---|---|---|
| Newton iterations a cycle of `conv` at tt | 1733 | 1792 (1584 on the review's machine) | 528 |
| CPU time a cycle of `conv` at tt, side by side on one core | 0.92 s | 1.24 s | |
| CPU time of one whole `.ci/run`, user + sys, here | 236.8 min (31 min 40 s on 8 cores) | | |
| the same, scaled to a machine where the first landing's `conv` takes 3.7 s a cycle | 655 min | 606 min | 200 min |

The run above took 14126.9 s user and 81.7 s sys (`/usr/bin/time -v bash .ci/run`, which agrees with the
`times` line that `.ci/run` prints) on 8 cores of an AMD EPYC. The first landing's `conv` deck (commit
879edd3), run beside it on one core, took 300.1 s of CPU for 224.4 simulated cycles, 1.337 s a cycle, so
the scale factor is 3.7 / 1.337 = 2.77. The 30 `conv` runs (three inputs at five corners and five
mismatch samples of each input) take 75 % of the time. This tree runs more rows than the first landing
(mismatch rows, the extracted ota1, the fault), so the whole run costs more although each `conv` cycle
costs 26 % less. The budget is not met after three recorded attempts (doc/design-notes.md) and stands in
`signoff/pending` (simulation_cost).

![ota1 layout](doc/ota1_layout.png)

The drawn ota1 (`layout/ota1.tcl`, built by `make layout` with Magic's device generators) is DRC clean in
KLayout's and Magic's rules and matches its schematic in LVS; the picture is made by `make png`
(tools/layout_png.py). Rows not yet met, and parts not yet built, stand in `signoff/pending`, which CI
prints. The real-number model, the sinc3 decimator and its flow are not built yet.

## Use

On a fresh machine of this project's kind (ngspice, xschem, the SKY130 kit under `$PDK_ROOT` and
`signoff` on the PATH), from the project's root:

    make          # netlists the leaf cells, draws ota1, then converts -0.5, 0 and +0.5 V at typical
    make test     # the measurement code's tests; CI then runs signoff on every configuration

`make` installs the Python packages that it needs. `.ci/run` is what CI runs: it installs, runs
`make test`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

`signoff` is the project's sign-off tool and is needed to run any bench. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets: `make recorded` (switch on-resistance, clock edges, comparator decision time, bias
currents, ota1 branch currents, integrator-2 gain, idle current, slow-mode conversion), `make crossings`
(each block's shortest bench at the crossing corners), `make datasheet-tables` (doc/datasheet-figures.md
from the last whole sign-off run), `make symbols` (xschem symbols of the leaf cells, made by
xschem's own generator into `build/symbols`) and `make signoff`.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: ota1, ota2, cmp, clkgen, dacsel, bias, sw_boot and the switch leaves |
| `layout/` | the ota1 layout script |
| `spice/` | int1, int2, summer and the top level gendualmod |
| `benches/` | ngspice benches, one per figure group, and their measurement scripts in `benches/post/` |
| `signoff/` | the sign-off configurations (gendualmod, ota1), the locked limits and the pending list |
| `doc/` | ports and timing, datasheet, design notes, review table, crossing runs, layout picture |
| `tests/` | tests of the measurement code |
