# gendualmod build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/gendualmod.toml
PYTHON ?= python3

LEAVES := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

RECORDED := signoff sim benches/recorded.toml

.PHONY: all setup netlists layout extracted model-records model-plots plot-setup datasheet-plots fault-summer-model offset overload rate_step decimator decimator-lint decimator-cases flow png conv test unit signoff recorded crossings symbols datasheet-tables clean

all: setup netlists layout extracted conv

# python packages the measurement code and its tests import
setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest
	@mkdir -p $(HOME)/.xschem

netlists: $(NETLISTS)

# netlist one leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# drawn ota1 by Magic's device generators; rebuilt every time, since it takes a second
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/ota1.gds
	cd build/layout && $(MAGIC) ../../layout/ota1.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/layout/ota1.gds || { tail -20 build/layout/magic.log; echo "layout: no ota1.gds written"; exit 1; }

# the drawn ota1 as the benches simulate it: Magic's extraction through signoff, parallel units merged
extracted: netlists layout
	signoff extract signoff/ota1.toml ota1
	$(PYTHON) tools/merge_parallel.py build/extracted/ota1.spice ota1 build/extracted/ota1_merged.spice

# picture of the drawn ota1 for the datasheet
png: layout
	$${PYTHON_EXE:-python3} tools/layout_png.py build/layout/ota1.gds doc/ota1_layout.png

# modulator at typical: conversion at -0.5, 0 and +0.5 V
conv: netlists extracted
	signoff sim $(CONFIG) conv --corner tt --samples 0 --out build/conv
	@cat build/conv/spec/table.md

# per-corner tables of the datasheet, from the last whole sign-off run
datasheet-tables:
	$(PYTHON) tools/datasheet_tables.py build/signoff/gendualmod/spec/values.csv "signoff run signoff/gendualmod.toml" signoff/gendualmod.toml > doc/datasheet-figures.md

# the datasheet's loop-gain and agreement plots, from the last whole sign-off run
SIGNOFF_RUNS := build/signoff/gendualmod/spec
datasheet-plots: plot-setup
	$(PYTHON) tools/plot_loop.py doc/ota1_loop.png "signoff run, ota1_ac at tt, extracted ota1" "fast=$(SIGNOFF_RUNS)/ota1_ac/tt_rate_1" "slow=$(SIGNOFF_RUNS)/ota1_ac/tt_rate_0"
	$(PYTHON) tools/plot_agree.py doc/agree_x1.png "signoff run, agree at tt" $(SIGNOFF_RUNS)/agree/tt

# runs beyond the rows, whose figures the datasheet quotes
recorded: netlists
	$(RECORDED) ron --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --out build/recorded/ron
	$(RECORDED) clkgen_timing --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --out build/recorded/clkgen_timing
	$(RECORDED) cmp_decision --corner tt,ss_cold --out build/recorded/cmp_decision
	$(RECORDED) bias_check --corner tt,ss_cold,ff_hot --out build/recorded/bias_check
	$(RECORDED) int2_check --corner tt --out build/recorded/int2_check
	$(RECORDED) ota1_branches --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --at rate=0,1 --out build/recorded/ota1_branches
	$(RECORDED) idle --corner tt --at rate=0,1 --out build/recorded/idle
	$(RECORDED) conv_slow --corner tt --at rate=0 --at vin=0.5 --out build/recorded/conv_slow

# integrator-1 offset at typical, chopper running and held, nominal and five fixed-seed mismatch samples
offset: netlists
	$(RECORDED) int1_offset --corner tt --at rate=1 --samples 0 --out build/recorded/int1_offset
	$(RECORDED) int1_offset --corner tt --at rate=1 --samples 5 --out build/recorded/int1_offset_mismatch

# overload recovery at typical: -6 dBFS tone, 1.2 times full scale for 50 cycles, the tone again
overload: netlists
	$(RECORDED) overload --corner tt --out build/recorded/overload

# rate step at typical: fast to slow and back, with the clock and the rate pin from the generated include
rate_step: netlists
	$(RECORDED) rate_step --corner tt --out build/recorded/rate_step

# each block's shortest bench once at the crossing corners, outside CI; conv at vin = 0.5 V only
CROSSINGS := signoff sim benches/crossings.toml
CROSSING_CORNERS := x_ss_cold_1v7,x_ff_hot_1v7,x_ss_hot_1v9,x_ff_rchigh,x_ss_rclow
CROSSING_BENCHES := ota1_step ota1_branches ota1_ac ota2_ac int1_g summer cmp_decision clkgen_timing bias_check ron

# run every bench even after one fails, so that each miss is recorded, then fail; --samples 0 keeps
# the mismatch rows at tt, since conv would otherwise run 5 samples at each crossing
crossings: netlists
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 2 --out build/crossings/$$bench || status=1; \
	done; \
	$(CROSSINGS) conv --corner $(CROSSING_CORNERS) --at vin=0.5 --samples 0 -j 2 --out build/crossings/conv || status=1; \
	exit $$status

# xschem symbols of the leaves, made by xschem's own generator
symbols: $(LEAVES:%=build/symbols/%.sym)

build/symbols/%.sym: xschem/%.sch
	@mkdir -p build/symbols
	cp $< build/symbols/$*.sch
	awk -f $$(dirname $$(dirname $$(command -v xschem)))/share/xschem/make_sym.awk 150 build/symbols/$*.sch >/dev/null
	rm build/symbols/$*.sch

# the model's long records (doc/model-records.md), its bitstream for the decimator, and its plots
model-records: netlists extracted
	$(PYTHON) model/records.py records --config $(CONFIG) --out build/model/records --page doc/model-records.md

build/model/bitstream.txt: netlists extracted
	$(PYTHON) model/records.py bitstream --config $(CONFIG) --out build/model/bitstream-run --bitstream build/model/bitstream.txt

model-plots: plot-setup
	$(PYTHON) tools/plot_model.py --records build/model/records --out doc

# the summer's x2 capacitor at half size, planted in a copy: the model bench at tt, fast, whose
# figures move with the summer bench's weights, and the summer bench; both miss rows, which a leading
# dash lets make record (a recorded run: the snr row fails without the fault)
FAULT_COPY := build/fault_summer_x2
fault-summer-model: netlists extracted
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)/build
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_COPY)
	cp -r build/xschem build/extracted build/layout $(FAULT_COPY)/build/
	cd $(FAULT_COPY) && patch -p1 --batch < ../../tests/faults/summer_x2_half.patch
	-cd $(FAULT_COPY) && signoff sim signoff/gendualmod.toml model --corner tt --samples 0 --at rate=1 --out build/run
	-cd $(FAULT_COPY) && signoff sim signoff/gendualmod.toml summer --corner tt --samples 0 --out build/summer

# matplotlib, which only the plot scripts import
plot-setup:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib

# sinc3 decimator: lint, synthesis read, then both Icarus benches over every case and the model's bitstream
decimator-lint:
	verilator --lint-only -Wall rtl/sinc3.sv
	yosys -q -p "read_verilog -sv rtl/sinc3.sv; synth -top sinc3"

decimator: decimator-lint build/model/bitstream.txt
	$(PYTHON) rtl/tb/decimator_bench.py

# decimator through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	bash flow/run.sh

# the decimator's test inputs, written by their generator
decimator-cases:
	$(PYTHON) rtl/tb/decimator_cases.py tests/cases

unit:
	$(PYTHON) -m pytest -q tests

test: setup netlists layout extracted decimator-lint build/model/bitstream.txt unit

signoff: netlists extracted
	signoff run $(CONFIG)

clean:
	rm -rf build
