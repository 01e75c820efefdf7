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

Figures come from transistors: schematic netlists with junction areas and estimated wire loads, and the
drawn integrator-1 OTA (ota1) as its extracted netlist wherever a bench uses it. "signoff run" is the whole
sign-off of `signoff/gendualmod.toml` by the first landing's tree unless the row says otherwise; the rows
run by this tree's benches name their command. Per-corner figures of the first landing are in
[doc/datasheet-figures.md](doc/datasheet-figures.md), crossing runs in [doc/crossings.md](doc/crossings.md).

| figure | typical (tt, 1.8 V, 27 C) | over corners and samples | limit | from |
|---|---|---|---|---|
| conversion error, vin = +0.5 V, fast mode | 0 | 0 to 0.01 over 5 mismatch samples | <= 0.02 | schematic with the mended ota1 schematic; `signoff sim ... conv --corner tt --at vin=0.5` |
| OTA1 DC gain, fast / slow | 68.8 / 67.3 dB | 66.9 dB (ff_hot, slow) | >= 60 dB | extracted ota1; `signoff run signoff/ota1.toml` |
| OTA1 phase margin, integration phase | 86.1 / 85.5 deg (schematic) | 82.3 deg (extracted, worst corner) | >= 60 deg | `signoff run signoff/ota1.toml` |
| integrator-1 settling to 0.01 %, fast / slow | 69.2 / 241.5 ns | 85.9 / 283 ns (ss_hot, schematic) | <= 100 / 400 ns | extracted at tt (`signoff sim ... ota1_step --corner tt`); corners on the mended schematic |
| ota1 folding cascode drain-source voltage (project row) | 153 mV | 87 mV (ss_hot, fast, schematic) | >= 75 mV | as above |
| OTA2 phase margin, phase 2 | 90.0 / 88.3 deg | 87.9 deg (ff_hot, slow) | >= 60 deg | schematic; `signoff sim ... ota2_ac` at each corner |
| comparator offset, mean + 3 sigma | 9.1 mV (first landing, 30 samples) | | <= 20 mV | schematic; signoff run |
| power, -6 dBFS, fast / slow | 417.5 / 109.6 uW | | <= 500 / 150 uW (slow stretch 75, missed) | schematic with the mended ota1; `signoff sim ... power --corner tt` |
| resonator coefficient g (project row) | +196.8 ppm fast, +202.7 slow | 195.2 to 197.8 ppm over 3 mismatch samples | 100 to 300 ppm | schematic; `signoff sim ... int1_g --corner tt --samples 3` |
| ota1 area | 20058 um2 | | reported | drawn; `signoff run signoff/ota1.toml` |
| SNR at -6 dBFS, OSR 128 | not built | | >= 84 dB | model, not built yet |
| simulation cost of `conv` at tt | 1733 Newton iterations, 0.92 s a cycle | | budget 528 iterations | side by side with the first landing's deck (1792, 1.24 s); doc/design-notes.md |

The clean-clone CI of this tree prints every row's figure at every corner; its end prints `times`, the
CPU time (user and sys) of the shell and of its children. On the first landing one whole `.ci/run` took
606 CPU-minutes scaled to a machine on which its `conv` deck takes 3.7 s a cycle, against the budget of
200; this tree's `conv` deck takes 26 % less CPU a cycle, so the budget is not met and stands in
`signoff/pending` (simulation_cost).

![ota1 layout](doc/ota1_layout.png)

The drawn ota1 (`layout/ota1.tcl`, built by `make layout` with Magic's device generators) is DRC clean in
KLayout's and Magic's rules and matches its schematic in LVS. Rows not yet met, and parts not yet built,
stand in `signoff/pending`, which CI prints. The real-number model, the sinc3 decimator and its flow are
not built yet.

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
currents, integrator-2 gain, idle current), `make symbols` (xschem symbols of the leaf cells, made by
xschem's own generator into `build/symbols`) and `make signoff`.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: ota1, ota2, cmp, clkgen, dacsel, bias, sw_boot and the switch leaves |
| `layout/` | the ota1 layout script |
| `spice/` | int1, int2, summer and the top level gendualmod |
| `benches/` | ngspice benches, one per figure group, and their measurement scripts in `benches/post/` |
| `signoff/` | the sign-off configurations (gendualmod, ota1), the locked limits and the pending list |
| `doc/` | ports and timing (`blocks.md`), design notes, review status |
| `doc/` | ports and timing, datasheet, design notes, review table, crossing runs, layout picture |
| `tests/` | tests of the measurement code |
