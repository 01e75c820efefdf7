# Decimator flow

`flow/run.sh` takes `rtl/sinc3.sv` through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
`$FLOW_HOME`, platform sky130hd) on one thread, times the routed block at a slow and a fast corner, and
prints five figures. You run it as `make flow`, or as the `flow` command bench of the sign-off.

## What it runs

1. The stock flow with `flow/config.mk`, up to its final report: synthesis (slang front end, area
   mapping), floorplan at 40 % utilisation, placement, clock tree with timing repair at both corners,
   global and detailed routing, fill, and extraction of the routed wires by OpenRCX with the platform's
   rules. It stops before the merged GDS, which the figures don't need.
2. `flow/timing.tcl` in OpenROAD: it loads the routed block with both corners' Liberty and the extracted
   parasitics, applies `flow/constraint.sdc` with the built clock tree, and writes the 20 worst endpoints
   of each path group for setup and for hold at each corner.
3. `flow/reports.py`: it reads those four reports and the detailed router's results, checks each
   endpoint row, and prints the figures.

The work folder is `$SIGNOFF_DIR/orfs` under signoff, or `build/flow/orfs` otherwise. The script empties
it first, so a stale result never stands in for a step that failed, and it writes nothing into
`$FLOW_HOME`. ORFS's `make lvs` is not run, since it fails as installed.

## Constraints

| port | constraint | where it comes from |
|---|---|---|
| clk | 250 ns period, 50 % duty cycle, 0.25 ns uncertainty, 0.5 ns transition | fast mode, fs = 4 MHz; slow mode's 1 us is looser; the benches' clock is high for half the period |
| bs | input delay after clk falls: 0.69 ns earliest (`-min`), 1.89 ns latest (`-max`); driven by a buf_2 | the conv bench's `dout_delay_min_ns` and `dout_delay_max_ns`, the earliest and latest dout change after clk falls in the whole sign-off run of commit 92642ee (rows dout_window and dout_window_mismatch): 0.694 to 1.881 ns, the latest at ss_cold with vin = 0 |
| rst_n | input delay after clk rises: 0.5 ns earliest, 50 ns latest; driven by a buf_2 | assumed to be released by a register on clk rising elsewhere in the chip: a fast corner's clock-to-output time, and a fifth of the period |
| dout[21:0], dvalid | output delay against clk rising: 50 ns for setup, 0 ns for hold; 20 fF load | assumed to be taken by a register on clk rising, with a fifth of the period for its wiring and setup |

The decimator takes bs on clk rising, half a period after the modulator changes it, so either check has
about 123 ns before the derate. rst_n asserts asynchronously; its release is timed as recovery and removal.

## Corners and derate

| corner | Liberty | stands for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | ss, 1.7 V, 125 C: the kit has no 125 C view, so 0.1 V below the supply's minimum stands in for the last 25 C |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | ff, 1.9 V, -40 C, at 0.05 V above the supply's maximum |

`set_timing_derate -early 0.95` and `-late 1.05` stand in the SDC, so the flow repairs against the same 5 %
derate that the final check applies to every cell and net delay, data and clock alike. The repair after
global routing is skipped (SKIP_INCREMENTAL_REPAIR): the repair after the clock tree, with a 0.1 ns hold
margin, leaves it nothing at 250 ns. The wires have one extracted RC set, the platform's typical rules, at
both corners.

## What it prints

| figure | meaning | `signoff sim signoff/gendualmod.toml flow`, bs bound 1.89 ns |
|---|---|---|
| route_violations | violations left after detailed routing; the router's metric and its marker file must agree | 0 |
| setup_slack_slow_ns | worst setup or recovery slack at the slow corner | 100.428 |
| hold_slack_slow_ns | worst hold or removal slack at the slow corner | 0.303 |
| setup_slack_fast_ns | worst setup or recovery slack at the fast corner | 116.967 |
| hold_slack_fast_ns | worst hold or removal slack at the fast corner | 0.091 |

The worst setup path starts at bs and runs through the three integrators and the three combs into dout.
The worst hold path at the fast corner is a comb register's own feedback. The script exits non-zero and
prints no figure when a step fails, a report is missing, or a line of a report can't be read.

The run above (`signoff sim ... flow`) took 164 s user and 11 s sys on one core, 2 min 53 s of wall time,
for 1,045 cells on a 156 um square die. Global and detailed routing each spend about 45 s finding pin
access, which is most of the cost.

![routed decimator](decimator_layout.png)

The picture is the flow's own final routing image (`reports/sky130hd/sinc3/base/final_routing.webp.png`
in the work folder), reduced with `magick IMAGE -resize 640x640 -colors 64 -strip doc/decimator_layout.png`.
