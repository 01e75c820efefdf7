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

Every figure below comes from one clean-clone `.ci/run` of commit 33e5121 on this machine (the run of commit
d1da328 gave the same figures), which runs
`signoff run signoff/gendualmod.toml` and `signoff run signoff/ota1.toml` whole, unless the row names
another run. "extracted" means that the bench simulated ota1 from its drawn layout (Magic's extraction,
parallel units merged by `make extracted`) with every other block from its schematic; "schematic" means
no drawn block took part; "model" means the real-number model (model/), whose terms come from block runs
at the same corner, with OTA noise as an estimate from .noise. signoff prints "met on the schematic" for
every row of gendualmod.toml, a configuration of kind models; the run folders' netlists show which cells
were extracted, and [doc/datasheet-figures.md](doc/datasheet-figures.md) marks each table from them. The
datasheet is [doc/datasheet.md](doc/datasheet.md).

Commit 60e40c2 clocks the chopper divider by phase 2, so OTA1's chopper swaps in the gap after phase 2
instead of as the summer loads x1 at the start of phase 1 (design notes, Integrator 1 in the top level).
Its clean-clone `.ci/run` on this machine did not pass. The machine ran about 3.4 times slower per Newton
iteration than for the run of 33e5121: a 28-cycle copy of conv at tt took 61496 iterations in 160 s of
CPU, against 60851 iterations in 47.6 s then. Five of the 30 conv runs (ss_cold at vin = -0.5 and 0 V,
ff_cold at all three) hit signoff's 30-minute limit for one run, and the run would have taken far over
CI's 120 minutes. Rows marked 60e40c2 come from the run folders of that run, where every one of their
points finished. The other figures are from the run of 33e5121, before the change, and were not taken
again.

| row | typical (tt, 1.8 V, 27 C) | worst over corners and samples | limit | from |
|---|---|---|---|---|
| conversion error, vin = -0.5, 0, +0.5 V, fast mode | 0, 0, 0.01 | 0.01 (every corner and 5 mismatch samples) | <= 0.02 | extracted |
| OTA1 DC gain, fast / slow | 63.6 / 64.7 dB | 61.1 dB (ff_hot, fast) | >= 60 dB | extracted |
| OTA1 phase margin, integration phase, fast / slow | 79.3 / 78.8 deg | 77.9 deg (ff_cold, fast) | >= 60 deg | extracted |
| integrator-1 settling to 0.01 %, u = -0.5 V and v = +1 from x1 = 0 (x1 steps by -0.375 V), fast / slow | 66.2 / 226.2 ns | 90.1 / 286.1 ns (ss_hot) | <= 100 / 400 ns | extracted, 60e40c2 |
| integrator-1 settling to 0.01 %, largest step: u = -1 V and v = +1 from x1 = 0 (x1 steps by -0.5 V), fast / slow (project rows) | 80.2 / 279.6 ns | **106.2** / 347.5 ns (ss_hot) | <= 100 / 400 ns (fast missed at ss_hot) | extracted, 5fbb9a0 |
| OTA2 phase margin, integration phase, fast / slow | 90.0 / 88.3 deg | 87.9 deg (ff_hot, slow) | >= 60 deg | schematic |
| start-up, cycles until both common modes stay within 50 mV, fast / slow | 9 / 6 | 12 (ss_hot, fast) | <= 20 | extracted, 60e40c2 |
| comparator offset, untrimmed, mean + 3 sigma of 30 samples | 9.0 mV | | <= 20 mV | schematic |
| power, -6 dBFS tone, fast / slow | 468.8 / 125.4 uW | | <= 500 / 150 uW (slow stretch 75, missed) | extracted |
| **SNR at -6 dBFS, OSR 128, fast / slow** | **86.1 / 86.1 dB** | **85.1 dB (ss_hot, slow)** | **>= 84 dB** | model, 60e40c2 |
| SNDR at -6 dBFS, fast / slow (stretch) | 85.9 / 85.9 dB | 84.9 dB (ss_hot, slow) | >= 82 dB (stretch) | model, 60e40c2 |
| model agreement, integrator-1 output peak on the transistors' bit sequence | 2.08 % | 0.98 to 2.08 % at tt, ss_hot, ss_cold and ff_hot; ff_cold hit the 30-minute limit | <= 10 % | extracted and model, 60e40c2 |
| decimator words against the reference sinc3 | 0 failures | | 0 | Icarus |
| decimator outputs unknown after reset | 0 | | 0 | Icarus |
| decimator flow: violations after routing | 0 | | 0 | OpenROAD, sky130hd |
| decimator flow: setup / hold slack, slow corner | 100.4 / 0.30 ns | | >= 0 | OpenROAD, sky130hd |
| decimator flow: setup / hold slack, fast corner | 117.0 / 0.09 ns | | >= 0 | OpenROAD, sky130hd |
| resonator coefficient g, integrator 1 in the top level's loads and clocks (project row) | +191.4 ppm fast, +199.9 slow | 171.9 to 231.1 ppm; 191.0 to 192.9 over 5 mismatch samples | 100 to 300 ppm | extracted, 60e40c2 |
| integrator-1 charge loss a cycle, same fit (project row) | -11.2 ppm fast, -27.3 slow | -560.7 (ss_hot, fast) to +242.9 ppm (ss_cold, fast) | -1000 to +1000 ppm | extracted, 60e40c2 |
| summer weight error against 1 : 8 : 12 (project row) | 0.020 % | 0.066 % (ff_hot); 0.12 % over 5 samples | <= 5 % | schematic |
| latest dout change after clk falls (project row) | 1.22 ns | 3.01 ns (ss_cold); 1.64 ns over 5 samples | <= 10 ns | extracted |
| conv decisions against a comparator input over 5 mV (project rows) | 0 | 0 at every corner; 0 over 5 samples, from each sample's own threshold | 0 | extracted |
| model decisions against dout by over 5 mV, given the transistors' states (project row) | 0 | 0 at every corner | 0 | extracted and model |
| ota1 n cascode drain-source voltage through the kick (project row) | 91.5 mV fast, 177.1 slow | 83.1 mV (ss_hot, fast) | >= 75 mV | extracted, 60e40c2 |
| integrator-1 settling over 5 mismatch samples (project row) | | 72.7 ns | <= 100 ns | extracted |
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

The whole sign-off of gendualmod.toml at commit 33e5121 passed all 32 of its rows, and its three planted
faults (cg_same_side, cg_no_x2, decimator_short) were caught: it ended SIGNOFF PASS. Commit 60e40c2 adds
the row int1_loss, and its sign-off did not finish here (above). Commit 5fbb9a0 adds the full-scale settling rows;
the fast one is missed at ss_hot (106.2 ns), and it is the one row in `signoff/pending`, printed as unmet, after
three recorded attempts on the class-A OTA1 (doc/design-notes.md), so gendualmod.toml can end SIGNOFF OPEN at best. The other
items in `signoff/pending` are plan budgets that are missed while their rows pass: the simulation cost, the clock generator's current, OTA1's white-noise budget,
the settling margin at ss_hot, the plan's 460 uW and one bias rate ratio. ota1.toml ends SIGNOFF PASS,
with its layout fault caught.

### Simulation cost

| quantity | commit d1da328 | commit 33e5121 | budget |
|---|---|---|---|
| CPU time of one whole `.ci/run`, user + sys, here | 400.1 min (70 min 24 s on 8 cores) | 376.4 min (57 min 47 s) | |
| the first landing's `conv` deck, run beside it | 1.913 s a cycle | 1.463 s a cycle | |
| the same CI run, scaled to a machine where that deck takes 1.55 s a cycle | 324 min, 57 min wall | 399 min, 61 min wall | 200 min, 30 min wall |
| the same, scaled to a machine where it takes 3.7 s a cycle | 774 min | 952 min | 200 min |
| `conv` at tt, Newton iterations and time points over 28 cycles and the 1 us ramp (`rusage all`, a scratch copy of the run folder of 33e5121; d1da328 has the same deck and circuit) | | 60851 and 14896 | 528 iterations a cycle |

The clean-clone run of commit d1da328 took 23861.8 s user and 145.8 s sys (`/usr/bin/time -v bash .ci/run`)
on 8 cores of this machine (AMD EPYC), with HOME empty and CI=true, while two other simulations of a
scratch clock generator shared the machine; its 224 sign-off figures equal those of the run of 33e5121,
whose circuit it shares. The first landing's `conv` deck (commit 879edd3, tt, vin = 0.5 V), run beside it
on one core with `/usr/bin/time -v ngspice -b run.sp`, took 429.3 s of CPU for 224.4 simulated cycles,
1.913 s a cycle, so the scale factors are 1.55 / 1.913 = 0.81 and 3.7 / 1.913 = 1.93 (beside the quieter
run of 33e5121 the same deck took 1.463 s a cycle). In the run of 33e5121, timed from its run folders,
conv took 236 of the CPU-minutes, agree 50 and startup 14: every whole-modulator deck places solver breakpoints across each strobe and where ph1e clears
the strobe latch and evaluates every device in every iteration (no bypass). A scratch measurement in
doc/design-notes.md (Simulation cost: what a clock generator alone could save) bounds what any clock
generator can save: at best 0.44 times a conv cycle, which would still have left about 208 of that run's 376 CPU-minutes.
The clean-clone run of commit 60e40c2 (`/usr/bin/time -v bash .ci/run`, HOME empty, CI=true) took 2 h 52
min and 69951.3 s user and 253.5 s sys (1170.1 CPU-minutes) on 8 cores here, and failed: `make test`
passed, ota1.toml ended SIGNOFF PASS, and gendualmod.toml ended SIGNOFF FAIL with 28 of 33 rows met and the
three faults caught. The other five rows lacked runs that hit signoff's 30-minute limit. Scaled by the first landing's
deck (1.55 / 4.37 = 0.355), that is 415 CPU-minutes and 61 minutes wall on the 1.55 s machine. The first
landing's conv deck, run beside it on one core with `/usr/bin/time -v ngspice -b run.sp`, took 980.6 s of
CPU for 224.4 cycles, 4.37 s a cycle, and a 28-cycle copy of the new conv took as many Newton iterations as
the old circuit's (61496 against 62094, side by side), so the machine and not the circuit made that run
slow. The new int1_g takes about 130 s a run against about 40 s before (tt, at the start of this
session), in each of its 50 runs of a sign-off.
The clean-clone run of commit 5e32458 (same command; the circuit of 60e40c2 and the new ota1_step_fs
bench) ran on a machine as slow: the first landing's conv deck beside it took 759.5 s of CPU for 224.4
cycles, 3.38 s a cycle. Its conv runs took 26 to 29 minutes each, and five of them (ff_cold at all three
inputs, tt sample 4 at -0.5 V and sample 1 at +0.5 V) and four of the five agree commands passed
signoff's 30-minute time-out for one run, so eight rows lacked points and gendualmod.toml ended SIGNOFF FAIL
(3 h 16 min, 77174.2 s user and 304.4 s sys, 1291.3 CPU-minutes on 8 cores; `make test` passed 402 tests,
ota1.toml ended SIGNOFF PASS, gendualmod.toml had 26 of 35 items met and its three faults caught). Every figure that finished equals the run of 60e40c2's. Commit 970ae02 gives conv and agree a
60-minute time-out; the five conv points, rerun beside the end of that run (ff_cold through `signoff sim` at 970ae02, the two
samples as their run folders' own decks with the project's post script), took 23 to 35 minutes of CPU and
met every conv row: error 0, dout at most 1.24 ns after clk falls, no decision against the input. Of the four
agree commands, only ff_cold's was rerun through `signoff sim` at 970ae02 (4.31 %, no model decision against dout); the one that finished, ss_hot, read 1.58 %. On such a machine a whole `.ci/run` takes more than CI's 120 minutes.
The budget is not met and stands in `signoff/pending` (simulation_cost), with the attempts in
doc/design-notes.md.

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
