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
loads; no block is drawn yet) and names the run that made it. Runs named `signoff run` are the whole
sign-off of `signoff/gendualmod.toml`; `make recorded` runs are listed in `benches/recorded.toml`.

RESULTS_TABLE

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
| `docs/` | ports and timing (`blocks.md`), design notes, review status |
| `doc/` | the design review of the plan |
| `tests/` | tests of the measurement code |
