# gendualmod

gendualmod is a second-order switched-capacitor delta-sigma modulator for industrial and automotive sensor
interfaces, on SKY130 1.8 V devices and cap_mim_m3_1 capacitors. It runs at fs = 4 MHz or 1 MHz, chosen by
the RATE pin, which also scales every bias current by 4:1. The input is fed forward passively to the
comparator, so neither integrator carries the signal and the signal transfer is flat. The first
integrator's OTA is chopped at fs/2, which moves its 1/f noise and offset out of the band. Full scale is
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
          | chopped fs/2 |          |              |    |     |                            |
          +--------------+          | Ci2 1.5p,ota2|    |     +----------------------------+
             ^       ^              +--------------+    |                  |
             |       +--------- Cg: x1 -= g x2 ---------+                  v
     refp,   |                                                    +-----------------+
     refn  +--------+                     q                       |  cmp: StrongARM |
           | dacsel |<--------------------------------------------|  + SR latch     |--> dout
           +--------+                                             +-----------------+     |
                                                                                           v
                                            sinc3 decimator by 128 (rtl/sinc3.sv, 22 bits) --> words at fs/128

   clk --> clkgen --> ph1, ph1e, ph2, ph2e, phc, chop  iref, rate --> bias (4:1) --> ota1, ota2
```

## Results

Every figure below comes from one clean-clone `.ci/run` of commit 828ce1d on this machine, which runs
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
| conversion error, vin = -0.5, 0, +0.5 V, fast mode | 0, 0, 0 | 0.01 (ss_hot at 0 V; 5 mismatch samples at 0 V) | <= 0.02 | extracted |
| OTA1 DC gain, fast / slow | 63.6 / 64.7 dB | 61.1 dB (ff_hot, fast) | >= 60 dB | extracted |
| OTA1 phase margin, integration phase, fast / slow | 79.3 / 78.8 deg | 77.9 deg (ff_cold, fast) | >= 60 deg | extracted |
| integrator-1 settling to 0.01 %, u = -0.5 V and v = +1 from x1 = 0 (x1 steps by -0.375 V), fast / slow | 66.2 / 226.2 ns | 90.1 / 286.1 ns (ss_hot) | <= 100 / 400 ns | extracted |
| integrator-1 settling to 0.01 %, largest step: u = -1 V and v = +1 from x1 = 0 (x1 steps by -0.5 V), fast / slow (project rows) | 80.2 / 279.6 ns | **106.2** / 347.5 ns (ss_hot) | <= 100 / 400 ns (fast missed at ss_hot) | extracted |
| OTA2 phase margin, integration phase, fast / slow | 90.0 / 88.3 deg | 87.9 deg (ff_hot, slow) | >= 60 deg | schematic |
| start-up, cycles until both common modes stay within 50 mV, fast / slow | 9 / 6 | 12 (ss_hot, fast) | <= 20 | extracted |
| comparator offset, untrimmed, mean + 3 sigma of 30 samples | 9.0 mV | | <= 20 mV | schematic |
| power, -6 dBFS tone, fast / slow | 468.8 / 125.4 uW | | <= 500 / 150 uW (slow stretch 75, missed) | extracted |
| **SNR at -6 dBFS, OSR 128, fast / slow** | **86.1 / 86.1 dB** | **85.1 dB (ss_hot, slow)** | **>= 84 dB** | model |
| SNDR at -6 dBFS, fast / slow (stretch) | 85.9 / 85.9 dB | 84.9 dB (ss_hot, slow) | >= 82 dB (stretch) | model |
| model agreement, integrator-1 output peak on the transistors' bit sequence | 2.08 % | 4.31 % (ff_cold); 0.98 to 2.08 % at the other corners | <= 10 % | extracted and model |
| decimator words against the reference sinc3 | 0 failures | | 0 | Icarus |
| decimator outputs unknown after reset | 0 | | 0 | Icarus |
| decimator flow: violations after routing | 0 | | 0 | OpenROAD, sky130hd |
| decimator flow: setup / hold slack, slow corner | 100.4 / 0.30 ns | | >= 0 | OpenROAD, sky130hd |
| decimator flow: setup / hold slack, fast corner | 117.0 / 0.09 ns | | >= 0 | OpenROAD, sky130hd |
| resonator coefficient g, integrator 1 in the top level's loads and clocks (project row) | +191.4 ppm fast, +199.9 slow | 171.9 to 231.1 ppm; 191.0 to 192.9 over 5 mismatch samples | 100 to 300 ppm | extracted |
| integrator-1 charge loss a cycle, same fit (project row) | -11.2 ppm fast, -27.3 slow | -560.7 (ss_hot, fast) to +242.9 ppm (ss_cold, fast) | -1000 to +1000 ppm | extracted |
| summer weight error against 1 : 8 : 12 (project row) | 0.020 % | 0.066 % (ff_hot); 0.12 % over 5 samples | <= 5 % | schematic |
| latest dout change after clk falls (project row) | 1.27 ns | 1.82 ns (ss_cold); 1.33 ns over 5 samples | <= 10 ns | extracted |
| conv decisions against a comparator input over 5 mV (project rows) | 0 | 0 at every corner; 0 over 5 samples, from each sample's own threshold | 0 | extracted |
| model decisions against dout by over 5 mV, given the transistors' states (project row) | 0 | 0 at every corner | 0 | extracted and model |
| ota1 n cascode drain-source voltage through the kick (project row) | 91.5 mV fast, 177.1 slow | 83.1 mV (ss_hot, fast) | >= 75 mV | extracted |
| integrator-1 settling over 5 mismatch samples (project row) | | 72.6 ns | <= 100 ns | extracted |
| ota1 DRC, LVS, gain on its own | DRC clean, LVS match | 61.1 dB and more | >= 60 dB | extracted; `signoff run signoff/ota1.toml` |
| ota1 area | 15266 um2, 5.2 times its devices' 2932 um2 | | reported | drawn |

The first settling rows are for the step of the ota1_step bench, u = -0.5 V with v = +1 from x1 = 0. The
full-scale rows are for the largest step the loop makes, u = -1 V with v = +1 (x1 by -0.5 V; bench
ota1_step_fs): that step misses 100 ns at ss_hot in fast mode (106.2 ns), and stands in signoff/pending.

OTA1 is a folded cascode chopped at fs/2: its input pair, folding sinks and loads each pass one swap of
the chopper on their way to the output, so their 1/f noise and offset leave the band, while the signal
passes two swaps and comes back to base band. Its in-band noise is 1.2 to 2.1 uV (1/f and white floor,
against 6.5 to 9.2 uV that the same devices would put there unchopped) and its white density at its
unity-gain frequency 9.6 to 14.8 nV/sqrt(Hz) fast, both estimates from .noise (model bench at every
corner and mode). The chopper's two clocks come from the clock generator, which divides phase 2 by two in
transistor gates, so the chopper swaps in the gap after phase 2, when nothing switches on x1 or on OTA1's
summing nodes. `make offset` shows what .noise cannot: integrator 1's input-referred offset spreads
over -1.19 to +1.24 mV with the chopper held and -0.15 to +0.17 mV with it running (schematic, 5
fixed-seed samples at tt, an earlier commit).

Phase 2 opens with Cs1's bottom plates on vcm for 5.5 to 16.2 ns (dacsel's vcm window, `cmp_decision`
at five corners), so the input's half of the charge reaches integrator 1 before the reference's half.
Each kick is then at most two thirds of u - v's, and OTA1's folding branch stays on through it (row
ota1_fold_branch), at the cost of 4.3 ns of settling at ss_hot.

In that run gendualmod.toml ended SIGNOFF OPEN: 34 of its 35 rows were met and its three planted faults
(cg_same_side, cg_no_x2, decimator_short) were caught. The one row not met, the fast full-scale settling
at ss_hot (106.2 ns), stands in `signoff/pending`, printed as unmet: sizes of the class-A OTA1 did not meet
it, and a phase-2-timed boost of OTA1's tail, sinks and loads, drawn and run on its extraction, meets it
(86.0 to 94.0 ns at ss_hot) but fails other rows (the -0.375 V step at ss_cold, or ota1_ac's level
check), so it is not in the tree (doc/design-notes.md). The other items in
`signoff/pending` are plan budgets that are missed while their rows pass (the simulation cost, the clock
generator's current, OTA1's white-noise budget, the settling margin at ss_hot, the plan's 460 uW and one
bias rate ratio) and one documents fault (the crossing tables). ota1.toml ended SIGNOFF PASS, with its
layout fault caught, and `.ci/run` exited 0.

### Simulation cost

| quantity | commit 828ce1d | budget |
|---|---|---|
| one whole clean-clone `.ci/run`, here (8 cores, HOME empty, CI=true) | 1 h 18 min 40 s; 30009.3 s user + 182.7 s sys = 503.2 CPU-minutes | |
| the first landing's `conv` deck (commit 879edd3, tt, vin = 0.5 V), run beside it on one core | 412.2 s of CPU for 224.4 cycles, 1.837 s a cycle | |
| the same run, scaled to a machine where that deck takes 1.55 s a cycle (x 0.844) | 424.6 CPU-minutes, 66 min wall | 200 CPU-minutes, 30 min wall |
| the same run, scaled to a machine where that deck takes 3.38 s a cycle (x 1.84), as it did here for commit 5e32458 | 926 CPU-minutes, 145 min wall | CI's limit: 120 min wall |

Both commands were `/usr/bin/time -v`; the first landing's deck ran as `ngspice -b run.sp` in a copy of
its `signoff sim` run folder. Timed from the run folders (first to last file written, 8 runs at once), the
sign-off's simulations took 492 minutes: conv 280 (30 runs of 220 cycles, 7.5 to 11.6 minutes each), agree
78 (5), the model bench 21 and the cg_no_x2 fault's model runs 22, int1_g 17 and the cg_same_side fault's
12, startup 17, cmp_offset 12 (30 samples), power 8, flow 8, ota1_step 6, ota1_step_fs 5, summer 5, ota1_ac
and ota2_ac 3. The rows that the specification fixes ask for 30 conv runs and 5 agree runs of 220
cycles, 7700 whole-modulator cycles: at the first landing's 1.55 s a cycle that is 199 CPU-minutes before
any other bench, and this modulator takes about 1.25 times the first landing's CPU a cycle (conv at tt, vin = 0.5 V,
633.7 s of CPU against the first landing's 505.0 s, both through `signoff sim` side by side on the idle
machine before that run). The
budget is not met and stands in `signoff/pending` (simulation_cost), with the attempts in
doc/design-notes.md. Earlier clean-clone runs on this machine ran as much as 2.4 times slower per cycle
(first landing's deck at 3.38 and 4.37 s a cycle beside the runs of 5e32458 and 60e40c2), and on such a
machine a whole `.ci/run` takes more than CI's 120 minutes (design notes, Whole sign-off of commit
5e32458).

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
`make datasheet-plots` (the datasheet's plots, each from the run it names), `make offset` (integrator-1 offset with the chopper running and held), `make overload` and `make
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
