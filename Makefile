XSCHEMRC := xschem/xschemrc
CELLS := lna_cascode lna_load match_caps bias_gm bias_mirror lna_power
NETLISTS := $(CELLS:%=build/spice/%.spice)
PYTHON ?= python3

.PHONY: all netlists match match-check test signoff sim plots clean

all: netlists

netlists: $(NETLISTS)

# one cell a call, in sequence, so xschem never starts ten runs in one second
build/spice/%.spice: xschem/%.sch | build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice $<
	@test -s $@ || { echo "no netlist for $*"; exit 1; }

build/spice $(HOME)/.xschem:
	mkdir -p $@

match: netlists
	$(PYTHON) -m guestband.sizing

# the committed match values must be what the routine gives for the cells as drawn
match-check: netlists
	$(PYTHON) -m guestband.sizing --check

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/guestband_lna.toml

sim: netlists
	signoff sim signoff/guestband_lna.toml function --corner tt --samples 0

# datasheet curves at tt from the schematic
plots: netlists
	signoff sim signoff/guestband_lna.toml sweep --corner tt --samples 0
	$(PYTHON) -m guestband.plots

clean:
	rm -rf build spec
