# gendualmod build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/gendualmod.toml
PYTHON ?= python3

LEAVES := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists conv test unit signoff clean

all: netlists conv

netlists: $(NETLISTS)

# netlist one leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# modulator at typical: conversion at -0.5, 0 and +0.5 V
conv: netlists
	signoff sim $(CONFIG) conv --corner tt --samples 0

unit:
	$(PYTHON) -m pytest -q tests

test: netlists unit

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
