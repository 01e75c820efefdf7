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

Every figure below comes from transistors (schematic netlists with junction areas and estimated wire
loads; no block is drawn yet) and names the run that made it. "signoff run" is the whole sign-off of
`signoff/gendualmod.toml` on this tree (SIGNOFF OPEN: every measured row met, the rest pending; 24
minutes on 8 cores). Per-corner figures are in [doc/datasheet-figures.md](doc/datasheet-figures.md),
recorded runs in [doc/datasheet.md](doc/datasheet.md).

| figure | typical (tt, 1.8 V, 27 C) | over corners and samples | limit | from |
|---|---|---|---|---|
| conversion error, vin = -0.5, 0, +0.5 V, fast mode | 0, 0.01, 0 | at most 0.01 (5 corners) | <= 0.02 | transistors, schematic; signoff run |
| conversion error, 5 mismatch samples at tt | | at most 0.02 | <= 0.02 | transistors, schematic; signoff run |
| OTA1 DC gain, fast / slow | 69.7 / 68.0 dB | 66.5 dB (ss_cold, slow) | >= 60 dB | transistors, schematic; signoff run |
| OTA1 phase margin, integration phase, fast / slow | 86.0 / 83.5 deg | 82.3 deg (ff_hot, slow) | >= 60 deg | transistors, schematic; signoff run |
| integrator-1 settling to 0.01 %, fast | 70.6 ns | 85.1 ns (ss_hot) | <= 100 ns | transistors, schematic; signoff run |
| integrator-1 settling to 0.01 %, slow | 264 ns | 298 ns (ss_hot) | <= 400 ns | transistors, schematic; signoff run |
| OTA2 phase margin, fast / slow | 89.0 / 89.1 deg | 88.8 deg (ff_hot, fast) | >= 60 deg | transistors, schematic; signoff run |
| start-up from a supply ramp, cycles | 9 | 12 (ss_cold, slow) | <= 20 | transistors, schematic; signoff run |
| comparator offset, mean + 3 sigma of 30 samples | 9.1 mV | | <= 20 mV | transistors, schematic; signoff run |
| power, -6 dBFS, fast / slow | 370 / 93 uW | | <= 500 / 150 uW (slow stretch 75, missed) | transistors, schematic; signoff run |
| resonator coefficient g (project row) | +200 ppm | +177 to +225 ppm | 100 to 300 ppm | transistors, schematic; signoff run |
| summer weight error against 1 : 8 : 12 (project row) | 0.013 % | 0.53 % (ff_cold) | <= 5 % | transistors, schematic; signoff run |
| latest dout change after clk falls (project row) | 1.22 ns | 1.87 ns (ss_cold); mismatch 1.33 ns | <= 10 ns | transistors, schematic; signoff run |
| SNR at -6 dBFS, OSR 128 | not built | | >= 84 dB | model, not built yet |
| simulation cost of the whole modulator | 1.23 s per clock cycle | | budget 0.5 s | a conv deck at tt on one core, Gear integration: 276 s for 224 cycles |

Rows not yet met, and parts not yet built, stand in `signoff/pending`, which CI prints. The real-number
model (SNR, SNDR, agreement), the sinc3 decimator and its flow, the drawn integrator-1 core and the planted
faults are not built yet.

## Use

On a fresh machine of this project's kind (ngspice, xschem, the SKY130 kit under `$PDK_ROOT` and
`signoff` on the PATH), from the project's root:

    make          # netlists the leaf cells, then converts -0.5, 0 and +0.5 V at typical
    make test     # the measurement code's tests; CI then runs signoff on every configuration

`make` installs the Python packages that it needs. `.ci/run` is what CI runs: it installs, runs
`make test`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

`signoff` is the project's sign-off tool and is needed to run any bench. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets: `make recorded` (switch on-resistance, clock edges, comparator decision time, bias
currents, integrator-2 gain, idle current), `make symbols` (xschem symbols of the leaf cells, made by
xschem's own generator into `build/symbols`) and `make signoff`.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: ota1, ota2, cmp, clkgen, dacsel, bias, sw_boot and the switch leaves |
| `spice/` | int1, int2, summer and the top level gendualmod |
| `benches/` | ngspice benches, one per figure group, and their measurement scripts in `benches/post/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | ports and timing (`blocks.md`), design notes, review status |
| `doc/` | the design review of the plan |
| `tests/` | tests of the measurement code |
