# Simulation cost and the integrators' own networks

Notes on the cost of the cells in the whole-modulator decks (row W8 of the review) and on the split of
int1 and int2 into network and integrator. Every figure names the command that made it. Runs marked "old"
are of commit 7976f08 (a copy of that tree with its built netlists), runs marked "new" are of this branch;
both ran on this machine in one session. All runs are at tt; no other corner was run unless named.

## Repeated units as one kit device

The kit's MOS device takes `mult` with `m` (the xschem symbols write both), and its mismatch sigma
divides by sqrt(l·w·mult), so one instance stands for that many averaged units with one draw.

- **bias**: the 16 iref diode units MN0_0 to MN0_15 are one instance MN0 with mult 16. In each of the four
  p lines the unit-0 sinks are one instance with mult 2 (set 1) or 1 (set 2), and the three equal
  rate-switched units (switch plus sinks, nodes `*_u1` to `*_u3`) are one switch with mult 3 on node
  `*_us` and one sink with mult 6 (set 1) or 3 (set 2). 72 transistors become 33; the 8 capacitors stay.
  The schematic notes say which instance stands for which units.
- **cmp, dacsel, sw_boot, sw_ref, sw_sum, sw_tg_lvt**: no device repeats on the same nets; each is a
  single device, the switches with fingers (nf). Nothing to merge.
- **ota2** already uses mult for every repeated unit; **ota1** was not touched (its layout is not part of
  this work).
- **clkgen**: no parallel copies; its repeated structures are delay chains in series (below).
- The summer's 21 MIM units a side and the switches in spice/int1.spice, int2.spice and summer.spice are
  not merged: the units are linear capacitors that add no Newton iterations, and the summer's weight rows
  draw mismatch per unit.

**bias_check** (`signoff sim benches/recorded.toml bias_check --corner tt --out DIR`, old and new): every
figure equal to five digits, e.g. i_vbp1 2.4706 / 0.62501 uA fast / slow, ratio_vbp1 3.9529, ratio_vbn2
3.8744, i_supply 14.829 / 3.7585 uA.

## Cost of conv at tt, old and new side by side

Deck: the composed conv deck of `signoff sim signoff/gendualmod.toml conv --corner tt --samples 0 --at
vin=-0.5,0,0.5 -j 2 --out DIR` (run.sp and cells.spice of the vin = 0.5 folder; the new one from the
vin = -0.5 folder with `.param vin=0.5`, the only line that differs), with `.tran 5n {tramp + 28*period}
uic` and `rusage all` after `run`, run as `ngspice -b run.sp` in a scratch folder with the .spiceinit that
signoff writes (`set ngbehavior=hsa` and the rest). Old and new ran at the same time. Per cycle is the
total over 28; the 1 us supply ramp before the clock starts is included in both.

| figure | old | new | new / old |
|---|---|---|---|
| MOS devices in the modulator | 415 | 376 | 0.906 |
| MIM devices | 84 | 84 | 1 |
| circuit equations | 2282 | 2079 | 0.911 |
| Newton iterations, total | 52674 | 51975 | 0.987 |
| Newton iterations a cycle | 1881 | 1856 | 0.987 |
| time points a cycle (accepted, rejected) | 398.7 (296.1, 102.5) | 397.4 (295.4, 102.0) | 0.997 |
| transient analysis, s | 41.33 | 41.02 | 0.992 |
| of it device load, s | 27.18 | 26.97 | 0.992 |
| analysis s a cycle | 1.476 | 1.465 | 0.992 |

The bias cell's 39 fewer transistors save under 1 % of the time: the conv deck sets `bypass=1`, so
devices whose terminal voltages do not move are hardly evaluated, and the bias cell is static. A second
run of the same new deck beside another job read 42.78 s, so CPU time here is only good to a few percent;
the iteration and time-point counts repeat exactly.
Against the plan's cost budget of 528 Newton iterations a conv cycle, this deck stays at 1856, 3.5
times over; the cells' side alone does not close it.

**Where the cost is.** A scratch copy of the new deck with the clock generator replaced by pulse sources
(each phase through 50 ohm, 0.5 ns edges, at clkgen_timing's tt edge times) took 30865 iterations and
8543 time points (19.1 s) against 51975 and 11127 (41.0 s): about 41 % of the iterations and half the
time come from the clock generator. With 0.2 ns edges the sources took 32395 iterations, so edge speed is
not the cause. The likely cause is the clock generator's internal transitions: 48 nodes of its gates and
delay chains switch twice a cycle, the divider's at half that rate, and each transition costs the whole
circuit a few small steps.
A scratch copy with only the chopper divider replaced by sources took 53397 iterations (37.9 s): its 24
devices cost device load, not iterations. This is a scratch measurement outside the project; no ideal
source went into a deck.

## Leaner clock generator: tried, not taken

Scratch copies of clkgen with delay chains cut to two inverters of longer L (minimum W), tuned at tt to
the old edge times (`signoff sim benches/recorded.toml clkgen_timing --corner tt,ss_hot,ss_cold,ff_hot,
ff_cold -j 2 --out DIR` on a copy of the tree with the edited netlist, beside the same command on this
branch):

| chains cut (scratch netlist) | conv iterations (28 cycles) | clkgen_timing at the five corners |
|---|---|---|
| none (this branch) | 51975 | early-to-main 1.011 to 1.988 ns, gaps 3.33 to 6.64 ns |
| all: early-to-main 4 to 2 stages, gap 6 to 2, phc 4 to 2 | 46608 (0.897), at L 1.05 / 1.9 / 1.2, before tuning | at L 1.135 / 2.09 / 1.48: early-to-main 2.013 / 2.055 ns at ss_hot and 0.973 ns at ff_cold, outside the plan's 1 to 2 ns |
| gap 6 to 2 stages (L 2.09), phc 4 to 2 (L 1.48) | 49577 (0.954); 41.0 s against 42.8 s for this branch's deck run beside it | early-to-main 1.013 to 1.995 ns, gaps 3.19 to 6.70 ns, phc falls 1.09 to 2.44 ns after ph2e rises, chop at least 3.67 ns from a sampling edge, no toggle error, idd 0.1 to 0.3 uA lower |

**Failure: two-stage early-to-main chains leave the 1 to 2 ns window.** Cause: with two stages of L 1.135
the early-to-main time spreads from 0.973 to 2.055 ns over the corners, with four stages of L 0.744 from
1.011 to 1.988 ns; the old chains already used the whole window, so any wider spread leaves it. Why the
longer devices spread more was not examined. Fix: none taken; the early-to-main chains stay at four
stages of L 0.744.

**Failure: with shorter gap and phc chains the solver flips clkgen's z latch in conv.** Cutting only the
gap and phc chains holds every clkgen_timing figure at the five corners (last row of the table) and saves
4.6 % of conv's iterations and 20 transistors. In the whole modulator it fails row dout_window at tt:
`signoff sim signoff/gendualmod.toml conv --corner tt --samples 0 --at vin=-0.5,0,0.5 -j 2` read
dout_delay_max_ns 131.0, 131.16 and 131.12 (limit 10; errors 0.01, 0, 0.01). dout moved about 5.8 ns
after clk rose, a strobe just before phase 1. Cause, from a scratch copy of the conv deck (vin = 0, 16 cycles)
saving clkgen's nodes: in one solver step of 0.3 to 0.44 ns, about 5 ns after clk rises, the z latch (z = NOR(ph1e, zb),
zb = NOR(a2d, z)) went from z = 1.8 V to 0 V with ph1e and a2d both at 0 V, so phc = NOT ph1e AND zb rose
before ph1e. With bypass off it still flipped; with the time step capped at 0.1 ns it held in every cycle.
That the step cap removes it points to the solver, not the circuit: the old chains switch many nodes
in that window and keep the steps short there. Fix: none; the change was reverted, and clkgen.sch is as it was. The latch's flip under
long steps is worth knowing for the whole-modulator decks: a step cap near phase 1 start, or a latch that
no long step can flip, would be needed before any clock generator with fewer edges there.

A clock generator that saves substantially needs fewer internal transitions a cycle, not fewer devices
alone, since the conv deck bypasses quiet devices. The delay chains hold 24 of the 48 nodes; cutting 12 of
them (first variant above) saved 10 % of the iterations.

## Conversion and the cells' benches at tt

`signoff sim signoff/gendualmod.toml conv --corner tt --samples 0 --at vin=-0.5,0,0.5 -j 2 --out DIR`:

| vin | error old / new | mean old / new | dout_delay_max_ns old / new | x1_peak_mv old / new |
|---|---|---|---|---|
| -0.5 | 0 / 0.01 | -0.50 / -0.51 | 1.2364 / 1.2372 | 409.58 / 333.91 |
| 0 | 0 / 0 | 0 / 0 | 1.1247 / 1.1226 | 325.59 / 325.54 |
| +0.5 | 0.01 / 0.01 | 0.51 / 0.51 | 1.0962 / 1.1120 | 337.27 / 337.05 |

Rows conversion_tt, conversion and dout_window are met in both (error at most 0.02, delay at most
10 ns). The -0.5 V run decides one of 200 bits differently: the new netlist's hierarchy and device count
change the solver's time steps, and a one-bit loop parts from there, which also moves its x1 peak.

| bench (command at tt) | old | new |
|---|---|---|
| clkgen_timing (`signoff sim benches/recorded.toml clkgen_timing --corner tt`) | cell unchanged | early_main 1.4034 / 1.4088 ns, gaps 4.6254 / 4.5932 ns, idd 32.547 / 8.1399 uA, no toggle error |
| cmp_offset (`signoff sim signoff/gendualmod.toml cmp_offset --corner tt --samples 0`) | offset 4.53e-8 mV, hysteresis 0.00532 mV | the same |
| summer (`... summer --corner tt --samples 0`) | weight error 0.0202 %, gain 0.98283 | the same |
| power (`... power --corner tt --samples 0 --at rate=0,1 -j 1`) | 465.76 uW fast, 124.9 uW slow | 465.85 uW fast, 124.9 uW slow |
| startup (`... startup --corner tt --samples 0 --at rate=0,1 -j 1`) | 6 cycles slow, 9 fast | 6 cycles slow, 9 fast |
| agree (`... agree --corner tt --samples 0`) | int1_peak_error_pct 3.8236, x1 peak 379.51 mV transistors, 394.6 model | 1.6563, 401.14 mV transistors, 394.6 model |
| ota2_ac, int1_g: in the next section | | |

In agree the transistors' x1 records of old and new part by about 0.5 V (one decision) at cycles 83, 148,
170 and 190 and join again a few cycles later; the new 401.14 mV peak is the sample at cycle 83. The
model's figure does not move. Row model_agreement (10 %) is met in both.

## int1 and int2 split into network and integrator

spice/int1_net.spice holds `int1_net`, integrator 1's switched-capacitor network (Cs1, Ci1, Cg, their
switches and wire loads) with the OTA's pins sump, sumn, outp and outn as ports; spice/int1.spice includes
it and holds `int1`, which wires the network to ota1 and keeps its ports. spice/int2_net.spice and
spice/int2.spice do the same for integrator 2 (`int2_net` takes only the phases it uses). Element for
element the networks are the old integrators' bodies, so spice/gendualmod.spice, int1_step.inc,
int1_g.sp and int2_check.sp are unchanged, and names such as `xdut.sump` and `xdut.xota.casp` still
exist.

benches/ota1_ac.sp, ota2_ac.sp and ota1_noise.sp now instantiate the network (`xnet`) with the loop break
(Vinj_p/n, or Vnoise and Vtie) between its summing nodes fbp, fbn and the OTA's inputs. The next stage
comes from the same files: in ota1_ac and ota1_noise x1 drives `int2_net` (`xload`), in ota2_ac x2 drives
`int1_net`, whose Cg branch is what samples x2; the loading network's summing nodes sit on vcmi, where its
OTA holds them in phase 2, and its outputs on vcm. ota2_ac therefore gained refp, refn (20 ohm, 200 pF)
and the decision lines held at v = +1 as in ota1_ac, switched to the hold phase with the other phases.
ota1_noise now holds every phase, refp, refn, the decision, vin and x2 as ota1_ac's AC runs do, and loads
x1 with the summer and int2's network (open switches in phase 2). No deck carries a copy of a network, so
benches/post/networks.py and tests/test_stability_networks.py are gone; nothing else imported networks.py
(model/bench.py does not).

The network's switches are now in the .noise run. Their noise is the model's kT/C term, so
benches/post/ota1_noise.py sets the devices under `xnet` apart: they count in the check that the device
densities add up to the total, and print as network_band_uv and network_white_nv, but not in
noise_band_uv, noise_white_nv, noise_band_unchopped_uv or the shares. tests/test_ota1_noise.py checks that
a network switch as loud as the cascode leaves the OTA figures unchanged, that both orders of a larger and
a smaller term come out apart, and that a record with only network noise fails.

**ota1_ac** (`signoff sim signoff/gendualmod.toml ota1_ac --corner tt --samples 0 --at rate=0,1 -j 2
--out DIR`; new with -j 1):

| figure | rate 0 old | rate 0 new | rate 1 old | rate 1 new |
|---|---|---|---|---|
| gain_db | 64.719 | 64.719 | 63.637 | 63.637 |
| ugf_mhz | 9.1728 | 9.1728 | 29.197 | 29.197 |
| pm_deg | 78.801 | 78.801 | 79.305 | 79.305 |
| hold_gain_db | 64.718 | 64.718 | 63.637 | 63.637 |
| hold_ugf_mhz | 12.955 | 12.955 | 41.437 | 41.437 |
| hold_pm_deg | 74.642 | 74.642 | 75.727 | 75.727 |
| i_supply_ua | 57.414 | 57.414 | 211.8 | 211.8 |
| cmfb_ac_v / cmfb_tran_v | 0.66698 / 0.66696 | 0.66698 / 0.66696 | 0.47861 / 0.47837 | 0.47861 / 0.47837 |
| vocm_ac_v / vocm_tran_v | 0.90599 / 0.91016 | 0.90599 / 0.91015 | 0.91851 / 0.92709 | 0.91851 / 0.9271 |

**ota2_ac** (same command with ota2_ac):

| figure | rate 0 old | rate 0 new | rate 1 old | rate 1 new |
|---|---|---|---|---|
| gain_db | 57.224 | 57.224 | 57.131 | 57.131 |
| ugf_mhz | 6.0645 | 6.0645 | 19.923 | 19.923 |
| pm_deg | 88.348 | 88.348 | 89.981 | 89.981 |
| hold_gain_db | 57.221 | 57.221 | 57.131 | 57.131 |
| hold_ugf_mhz | 6.9444 | 6.9444 | 22.922 | 22.922 |
| hold_pm_deg | 88.055 | 88.054 | 89.448 | 89.447 |
| i_supply_ua | 16.119 | 16.12 | 49.102 | 49.103 |
| vocm_tran_v (hold) | 0.91913 (0.91486) | 0.91906 (0.91481) | 0.91752 (0.91406) | 0.91751 (0.91405) |

The transient levels move by 0.1 mV or less; in ota2_ac x2 now drives int1's whole network, whose Cs1
also moves charge into vcmi each cycle.

**ota1_noise**, inside the model bench (`signoff sim signoff/gendualmod.toml model --corner tt --samples 0
--at rate=1 --out DIR`, figures from DIR/spec/model/tt_rate_1.0/command.log):

| figure | old | new |
|---|---|---|
| noise_band_uv | 1.44484 | 1.44422 |
| noise_band_unchopped_uv | 6.73909 | 6.73522 |
| noise_white_nv | 11.6122 | 11.6184 |
| network_band_uv | (not printed) | 0.0609 |
| network_white_nv | (not printed) | 1.311 |
| share folding sinks, band / white (%) | 56.07 / 52.99 | 56.07 / 52.94 |
| share input pair, band / white (%) | 21.71 / 21.34 | 21.71 / 21.32 |
| share loads, band / white (%) | 11.47 / 11.58 | 11.47 / 11.57 |
| share bench, band / white (%) | 2e-7 / 4e-5 | 0.019 / 0.089 |

The bench share (every device outside ota1, the bias cell and the network) grew with what the deck
now holds: the resistors of the phase, reference and input sources, and the switches of the summer and
of int2's network on x1. The network's own white density, 1.31 nV/sqrt(Hz), is 1.3 % of the OTA's in power.

The same model run: snr_db 85.756 old, 86.292 new; snr_g0_db 83.726 / 83.820; the block figures besides
noise moved by 0.3 % or less (tau_ns 2.6734 / 2.6651, settle_ns 65.574 / 65.417, g_ppm 197.78 / 197.94).
The SNR step is the spread of one seeded model run, not a change of the circuit: the model at the old
terms with only the new g swapped in reads 86.086 dB, with only the new sigma_ota_wide 86.459 dB, with each
other changed term 85.756 dB; seeds 2, 3 and 4 read 86.416, 86.182, 86.271 dB at the old terms and 86.019,
86.257, 86.397 dB at the new (scratch script calling model.run and measure.figures on both model.params).

## Planted faults on the network file

Cg's switches moved to spice/int1_net.spice, so tests/faults/cg_same_side.patch and cg_no_x2.patch now
patch that file, with the same change (Cg's top-plate switches to the same-side summing nodes; Cg's
sampling switches on vcm instead of x2) and their first lines unchanged. Both apply with `patch -p1
--dry-run` to a copy of the tree. On a copy with cg_same_side applied,
`signoff sim signoff/gendualmod.toml int1_g --corner tt --samples 0 --at rate=0,1 -j 2 --out DIR` reads
g_ppm -198.18 (rate 0) and -199.96 (rate 1): row resonator_g fails (100 to 300). The same command on this
branch reads 200.3 and 197.94 and meets it. On a copy with cg_no_x2 applied, the model bench
(`signoff sim signoff/gendualmod.toml model --corner tt --samples 0 --at rate=1 --out DIR`) reads g_ppm -1.02 and snr_db 83.539: row snr fails (at least 84),
with the g = 0 figure 83.820 beside it. In that run ota2_ugf_mhz reads 20.132 against 19.923, because
ota2_ac's x2 load is now int1's own network, whose Cg switches the patch moved off x2.

## What was not run

No corner but tt for conv, power, startup, agree, ota1_ac, ota2_ac, the model bench, summer, cmp_offset and
int1_g (clkgen_timing ran at all five only for the chain variants and this branch's clkgen); no mismatch
samples; no `signoff run` and no `.ci/run`, so the CPU time of a whole CI run is not measured
here. `python3 -m pytest -q tests` passes.

## Text elsewhere that describes the old benches

doc/design-notes.md, "Benches", ota1_ac paragraph: the bench no longer carries its own copy of the
network and tests/test_stability_networks.py is gone; the network comes from spice/int1_net.spice, x1's
int2 load from spice/int2_net.spice. The ota2_ac paragraph likewise (x2's load is int1_net). The
"Planted circuit fault" paragraph names the patch, which now edits spice/int1_net.spice.
doc/design_review.rst names tests/test_stability_networks.py in the V6 row.
