# gendualmod build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/gendualmod.toml
PYTHON ?= python3

LEAVES := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

RECORDED := signoff sim benches/recorded.toml

.PHONY: all setup netlists conv test unit signoff recorded symbols datasheet-tables clean

all: setup netlists conv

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

# modulator at typical: conversion at -0.5, 0 and +0.5 V
conv: netlists
	signoff sim $(CONFIG) conv --corner tt --samples 0 --out build/conv
	@cat build/conv/spec/table.md

# per-corner tables of the datasheet, from the last whole sign-off run
datasheet-tables:
	$(PYTHON) tools/datasheet_tables.py build/signoff/gendualmod/spec/values.csv "signoff run signoff/gendualmod.toml" > doc/datasheet-figures.md

# runs beyond the rows, whose figures the datasheet quotes
recorded: netlists
	$(RECORDED) ron --corner tt,ss_cold --out build/recorded/ron
	$(RECORDED) clkgen_timing --corner tt,ff_cold,ss_cold --out build/recorded/clkgen_timing
	$(RECORDED) cmp_decision --corner tt,ss_cold --out build/recorded/cmp_decision
	$(RECORDED) bias_check --corner tt,ss_cold,ff_hot --out build/recorded/bias_check
	$(RECORDED) int2_check --corner tt --out build/recorded/int2_check
	$(RECORDED) idle --corner tt --at rate=0,1 --out build/recorded/idle
	$(RECORDED) conv_slow --corner tt --at rate=0 --at vin=0.5 --out build/recorded/conv_slow

# xschem symbols of the leaves, made by xschem's own generator
symbols: $(LEAVES:%=build/symbols/%.sym)

build/symbols/%.sym: xschem/%.sch
	@mkdir -p build/symbols
	cp $< build/symbols/$*.sch
	awk -f $$(dirname $$(dirname $$(command -v xschem)))/share/xschem/make_sym.awk 150 build/symbols/$*.sch >/dev/null
	rm build/symbols/$*.sch

unit:
	$(PYTHON) -m pytest -q tests

test: setup netlists unit

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
