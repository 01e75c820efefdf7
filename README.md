# gendualmod

gendualmod is a second-order switched-capacitor delta-sigma modulator for industrial and automotive sensor
interfaces, on SKY130 1.8 V devices and cap_mim_m3_1 capacitors. It runs at fs = 4 MHz or 1 MHz, chosen by
the RATE pin, which also scales every bias current by 4:1. The input is fed forward passively to the
comparator, so neither integrator carries the signal and the signal transfer is flat. Full scale is
+/-1 V differential, the supply is 1.7 to 1.9 V and the temperature range is -40 to 125 C. The clock,
the references and the 5 uA reference current come from outside. A sinc3 decimator in SystemVerilog
turns the bitstream into 22-bit words, and a real-number model in SystemVerilog gives the SNR.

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
           +--------+                                             +-----------------+     |
                                                                                           v
                                            sinc3 decimator by 128 (rtl/sinc3.sv, 22 bits) --> words at fs/128

   clk --> clkgen --> ph1, ph1e, ph2, ph2e, phc        iref, rate --> bias (4:1) --> ota1, ota2
```

## Results

Every figure below comes from one clean-clone `.ci/run` of commit 92642ee on this machine, which runs
`signoff run signoff/gendualmod.toml` and `signoff run signoff/ota1.toml` whole, unless the row names
another run. "extracted" means that the bench simulated ota1 from its drawn layout (Magic's extraction,
parallel units merged by `make extracted`) with every other block from its schematic; "schematic" means
no drawn block took part; "model" means the real-number model (model/), whose terms come from block runs
at the same corner, with OTA noise as an estimate from .noise. signoff prints "met on the schematic" for
every row of gendualmod.toml, a configuration of kind models; the run folders' netlists show which cells
were extracted, and [doc/datasheet-figures.md](doc/datasheet-figures.md) marks each table from them. The
datasheet is [doc/datasheet.md](doc/datasheet.md).

| row | typical (tt, 1.8 V, 27 C) | worst over corners and samples | limit | from |
|---|---|---|---|---|
| conversion error, vin = -0.5, 0, +0.5 V, fast mode | 0, 0, 0 | 0.01 (every corner); 0.02 over 5 mismatch samples | <= 0.02 | extracted |
| OTA1 DC gain, fast / slow | 68.8 / 67.3 dB | 66.9 dB (ff_hot, slow) | >= 60 dB | extracted |
| OTA1 phase margin, integration phase, fast / slow | 83.9 / 83.7 deg | 82.3 deg (ff_cold, fast) | >= 60 deg | extracted |
| integrator-1 settling to 0.01 %, fast / slow | 69.2 / 241.7 ns | 85.9 / 284.4 ns (ss_hot) | <= 100 / 400 ns | extracted |
| OTA2 phase margin, integration phase, fast / slow | 90.0 / 88.3 deg | 87.9 deg (ff_hot, slow) | >= 60 deg | schematic |
| start-up, cycles until both common modes stay within 50 mV | 5 / 6 | 8 (ss_cold) | <= 20 | extracted |
| comparator offset, untrimmed, mean + 3 sigma of 30 samples | 9.0 mV | | <= 20 mV | schematic |
| power, -6 dBFS tone, fast / slow | 419.1 / 109.8 uW | | <= 500 / 150 uW (slow stretch 75, missed) | extracted |
| **SNR at -6 dBFS, OSR 128, fast / slow** | **79.4 / 79.6 dB** | **78.2 dB (ss_hot and ff_hot, fast)** | **>= 84 dB: not met** | model |
| SNDR at -6 dBFS, fast / slow (stretch) | 79.4 / 79.6 dB | 78.2 dB | >= 82 dB (stretch, missed) | model |
| **model agreement, integrator-1 output peak** | **1.9 %** | **18.4 % (ff_hot); 1.5 % at ss_cold** | **<= 10 %: not met at ss_hot, ff_hot, ff_cold** | extracted and model |
| decimator words against the reference sinc3 | 0 failures | | 0 | Icarus |
| decimator outputs unknown after reset | 0 | | 0 | Icarus |
| decimator flow: violations after routing | 0 | | 0 | OpenROAD, sky130hd |
| decimator flow: setup / hold slack, slow corner | 100.4 / 0.30 ns | | >= 0 | OpenROAD, sky130hd |
| decimator flow: setup / hold slack, fast corner | 117.0 / 0.09 ns | | >= 0 | OpenROAD, sky130hd |
| resonator coefficient g (project row) | +201.4 ppm fast, +205.3 slow | 179.7 to 225.3 ppm; 198.3 to 203.5 over 5 mismatch samples | 100 to 300 ppm | extracted |
| summer weight error against 1 : 8 : 12 (project row) | 0.020 % | 0.53 % (ff_cold); 0.069 % over 5 samples | <= 5 % | schematic |
| latest dout change after clk falls (project row) | 1.22 ns | 1.88 ns (ss_cold); 1.34 ns over 5 samples | <= 10 ns | extracted |
| ota1 folding cascode drain-source voltage (project row) | 153 mV fast | 117 mV (ss_cold, fast) | >= 75 mV | extracted |
| integrator-1 settling over 5 mismatch samples (project row) | | 73.7 ns | <= 100 ns | extracted |
| ota1 DRC, LVS, gain on its own | DRC clean, LVS match | 66.9 to 69.4 dB | >= 60 dB | extracted; `signoff run signoff/ota1.toml` |
| ota1 area | 20058 um2 | | reported | drawn |

The whole sign-off of gendualmod.toml ends SIGNOFF OPEN: 27 of its 29 rows pass, and both planted
faults (cg_same_side, decimator_short) are caught. The two rows that fail, snr and model_agreement, stand
in `signoff/pending`, each after three recorded attempts (doc/design-notes.md, Model): OTA1's 1/f noise
(30 to 36 uV rms in band, an estimate from .noise) holds the SNR 3.2 to 5.8 dB under the limit, and the
200-cycle peaks of two one-bit loops whose bit sequences part within a few cycles differ by up to 18 %.
ota1.toml ends SIGNOFF PASS. The planted circuit fault that should fail a model row can't be shown while
the snr row fails without it; it is listed in `signoff/pending` too.

### Simulation cost

| quantity | this tree | first landing | budget |
|---|---|---|---|
| Newton iterations a cycle of `conv` at tt | about 1730 (unchanged by the merged netlist: 51.6k against 51.9k on a 28-cycle copy) | 1792 (1584 on the review's machine) | 528 |
| CPU time of one whole `.ci/run`, user + sys, here | 267.1 min (39 min 6 s on 8 cores) | | |
| the same, scaled to a machine where the first landing's `conv` takes 3.7 s a cycle | 639 min | 606 min | 200 min |

The clean-clone run of commit 92642ee took 15913.1 s user and 113.7 s sys (`/usr/bin/time -v bash
.ci/run`, which agrees with the `times` line that `.ci/run` prints) on 8 cores of an AMD EPYC. The first
landing's `conv` deck (commit 879edd3), run beside it on one core with `/usr/bin/time -v ngspice -b
run.sp`, took 347.0 s of CPU for 224.4 simulated cycles, 1.546 s a cycle, so the scale factor is 3.7 /
1.546 = 2.39. Since the last landing, the merged ota1 netlist cut a `conv` cycle's CPU time by 28 % and the
block benches' step caps cut ota1_step, int1_g and cmp_offset by 40 to 62 %, but this tree adds the model
bench (10 runs, about 40 CPU-seconds each), the agreement bench (5 whole-modulator runs at reltol 1e-4,
about 10 CPU-minutes each), the decimator's benches, its OpenROAD flow (about 3 CPU-minutes) and a second
fault. The budget is not met; five attempts are recorded in doc/design-notes.md, and it stands in
`signoff/pending` (simulation_cost).

![ota1 layout](doc/ota1_layout.png)

The drawn ota1 (`layout/ota1.tcl`, built by `make layout` with Magic's device generators) is DRC clean in
KLayout's and Magic's rules and matches its schematic in LVS; the picture is made by `make png`
(tools/layout_png.py). Rows not yet met, and parts not yet built, stand in `signoff/pending`, which CI
prints.

## Use

On a fresh machine of this project's kind (ngspice, xschem, Magic, KLayout, Icarus Verilog, Verilator,
Yosys, the SKY130 kit under `$PDK_ROOT`, the OpenROAD flow under `$FLOW_HOME` and `signoff` on the PATH),
from the project's root:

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
xschem's own generator into `build/symbols`), `make model-records` (the model's SNR against level and
at every corner with the comparator offset at +-3 sigma, doc/model-records.md), `make model-plots` and
`make datasheet-plots` (the datasheet's plots, each from the run it names), `make overload` and `make
rate_step` (transistor runs at tt), `make decimator` and `make flow` (the sinc3 decimator's benches and
its OpenROAD flow), `make fault-summer-model` (the summer x2 fault through the model, in a copy) and
`make signoff`.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: ota1, ota2, cmp, clkgen, dacsel, bias, sw_boot and the switch leaves |
| `layout/` | the ota1 layout script |
| `spice/` | int1, int2, summer and the top level gendualmod |
| `benches/` | ngspice benches, one per figure group, and their measurement scripts in `benches/post/` |
| `model/` | the real-number model (SystemVerilog, Icarus), its measurement code and its command benches |
| `rtl/` | the sinc3 decimator and its Icarus benches in `rtl/tb/` |
| `flow/` | the decimator's OpenROAD flow script and constraints |
| `tools/` | netlist merge, datasheet tables, plots, layout picture, clock generator for the RATE step |
| `signoff/` | the sign-off configurations (gendualmod, ota1), the locked limits and the pending list |
| `doc/` | ports and timing, datasheet, design notes, review table, crossing runs, layout picture |
| `tests/` | tests of the measurement code; the project's test inputs in `tests/cases/`, planted faults in `tests/faults/`, typed-in outside figures in `tests/fixtures/` |
