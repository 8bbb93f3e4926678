XSCHEMRC := xschem/xschemrc
CELLS := lna_cascode lna_load match_caps band_switch bias_gm bias_mirror lna_power
NETLISTS := $(CELLS:%=build/spice/%.spice)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all venv netlists layout layout-plot model match match-check test signoff sim plots explore spread crossings iip3-check blocking datasheet s2p clean

all: netlists

netlists: $(NETLISTS) build/spice/guestband_core.spice

# the drawn core's schematic for LVS and simulation: the six leaves and the core in one file
build/spice/guestband_core.spice: $(NETLISTS) spice/guestband_core.spice
	cat $^ > $@

# one cell a call, in sequence, so xschem never starts ten runs in one second
build/spice/%.spice: xschem/%.sch | build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice $<
	@test -s $@ || { echo "no netlist for $*"; exit 1; }

build/spice build/layout $(HOME)/.xschem:
	mkdir -p $@

# LAYOUT
# one leaf alone, for its own DRC and LVS while it is drawn
build/layout/%.gds: layout/%.tcl layout/leaf.tcl layout/bias_draw.tcl | build/layout
	cd build/layout && CELL=$* $(MAGIC) ../../layout/leaf.tcl > $*.log 2>&1
	@test -s $@ || { echo "no layout for $*, see build/layout/$*.log"; exit 1; }

# the core, every leaf a subcell of guestband_core, and its abstract
layout: build/layout/guestband_core.gds build/layout/guestband_core.lef

build/layout/guestband_core.gds: layout/guestband_core.tcl layout/bias_draw.tcl $(CELLS:%=layout/%.tcl) | build/layout
	cd build/layout && $(MAGIC) ../../layout/guestband_core.tcl > guestband_core.log 2>&1
	@test -s $@ || { echo "no layout for guestband_core, see build/layout/guestband_core.log"; exit 1; }

# The abstract is written from the GDS as read back, the form that the sign-off judges.
build/layout/guestband_core.lef: build/layout/guestband_core.gds
	cd build/layout && printf 'gds read guestband_core.gds\nload guestband_core\nlef write guestband_core.lef -hide\nquit -noprompt\n' \
		| $(MAGIC) > guestband_core_lef.log 2>&1
	@test -s $@ || { echo "no LEF for guestband_core, see build/layout/guestband_core_lef.log"; exit 1; }

# the picture of the core in the README
layout-plot: build/layout/guestband_core.gds
	klayout -zz -rd gds=$< -rd png=doc/plots/layout.png \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/plot.py

# MODEL
model: build/model/guestband_lna.osdi

build/model/guestband_lna.osdi: model/guestband_lna.va
	mkdir -p build/model
	openvaf $< -o $@
	@test -s $@ || { echo "no compiled model"; exit 1; }

# project-local Python with the pinned packages; the benches' post scripts run in it too
$(VENV)/done: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

# the drawn core as extracted, capacitance only; the match is solved for it
EXTRACTED := build/extracted/guestband_core.spice

$(EXTRACTED): build/layout/guestband_core.gds build/spice/guestband_core.spice
	signoff extract signoff/guestband_core.toml guestband_core
	@test -s $@ || { echo "no extracted core"; exit 1; }

match: $(EXTRACTED) venv
	$(PYTHON) -m guestband.sizing --core $(EXTRACTED)

# the committed match values must be what the routine gives for the core as extracted
match-check: $(EXTRACTED) venv
	$(PYTHON) -m guestband.sizing --core $(EXTRACTED) --check

test: netlists model venv
	$(PYTHON) -m pytest -q tests

signoff: netlists layout model venv
	signoff run signoff/guestband_lna.toml

sim: netlists layout venv
	signoff sim signoff/guestband_lna.toml function --corner tt --samples 0

# datasheet curves at tt from the schematic
plots: netlists layout venv
	signoff sim signoff/guestband_lna.toml sweep --corner tt --samples 0
	$(PYTHON) -m guestband.plots

# noise-margin sweep on the schematic: one-change variants at the corners, the design at the crossings
explore: netlists venv
	$(PYTHON) -m guestband.explore --crossings --command "make explore" --table doc/notes/noise-margin-sweep.md

# runs on the extracted core too long for CI, recorded under doc/results/
spread: netlists layout venv
	$(PYTHON) -m guestband.results spread

crossings: netlists layout venv
	$(PYTHON) -m guestband.results crossings

iip3-check: netlists layout model venv
	$(PYTHON) -m guestband.results iip3-check

# the model's blocking curve at the five corners, the transistors at the ends of its span
BLOCKING_JOBS ?= 6

blocking: netlists layout model venv
	$(PYTHON) -m guestband.blocking -j $(BLOCKING_JOBS)

clean:
	rm -rf build spec

# DATASHEET
# reads the last sign-off run in $(DATASHEET_SIGNOFF) and runs the sweep bench at every corner
DATASHEET_SIGNOFF ?= build/signoff

datasheet: netlists layout venv
	$(PYTHON) -m guestband.datasheet --signoff $(DATASHEET_SIGNOFF)

# Touchstone files of the extracted amplifier at every corner, in build/s2p
s2p: netlists layout venv
	$(PYTHON) -m guestband.post s2p
