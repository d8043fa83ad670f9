# ----------------------------------------------------------------------------
# Makefile  NENLAD build, benches and tests
# ----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= typical
JOBS    ?= 2

CELLS   := nenlad_ladder nenlad_mirror nenlad_sinks nenlad_pd
MAGICRC := $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Python packages in a virtual environment of the project's own, because
# Debian's python3 refuses packages installed beside its own
VENV    := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.DEFAULT_GOAL := function

.PHONY: setup function test pytest signoff sizing refine units decks plots layout netlists layout-plots crossings mismatch noise-record \
        model-mismatch model-temperature model-process model-plots clean

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q -r requirements.txt
	touch $@

# Main job, the function bench at one corner
function: layout
	signoff sim signoff/nenlad.toml function --corner $(CORNER)

# Tests, then the whole sign-off on every configuration
test: pytest signoff

pytest:
	python3 -m pytest

signoff: layout netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# Design steps, outside CI
sizing:
	python3 -m nenlad.sizing

refine:
	python3 tools/refine_ladder.py

units:
	python3 tools/refine_ladder.py --units

decks:
	python3 tools/ladder_netlist.py
	python3 tools/headroom_deck.py

plots:
	python3 tools/plots.py

# Drawn blocks, written and read inside build/layout so that the GDS name
# that Magic stores resolves from there
layout: $(CELLS:%=build/layout/%.gds)

# Magic writes rhigh without nSD and EXTBlock, which LVS needs, so both are
# added to the GDS afterwards
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/rhigh_layers.py
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl
	python3 layout/rhigh_layers.py $@

# The sinks' isolated p-well junctions, which signoff's LVS cannot take in a
# schematic, are added to the sinks' extraction for signoff/nenlad_wells.toml
netlists: build/netlist/nenlad_sinks.spice

build/netlist/nenlad_sinks.spice: build/layout/nenlad_sinks.gds circuit/nenlad_sinks.spice nenlad/wells.py
	signoff extract signoff/nenlad_sinks.toml nenlad_sinks
	python3 -m nenlad.wells build/layout/nenlad_sinks.gds build/extracted/nenlad_sinks.spice \
	    --nwell IREF -o $@

layout-plots: layout
	for cell in $(CELLS); do python3 layout/plot_layout.py $$cell || exit 1; done

# Block benches at the corner crossings, into doc/crossings.rst
crossings:
	python3 tools/crossings.py

# 200 mismatch samples of the extracted core, seeds 1 to 200
mismatch: layout
	signoff sim signoff/nenlad.toml matching --corner typical --samples 200

# Model noise cascade against the macro's .noise, into doc/noise_spectrum.png
noise-record: layout
	python3 tools/noise_record.py

# Model records against the extracted macro, runs in build/records
model-mismatch: layout
	python3 tools/model_records.py -j $(JOBS) mismatch

model-temperature: layout
	python3 tools/model_records.py temperature

model-process: layout
	python3 tools/model_records.py process

model-plots: layout
	python3 tools/model_records.py plots

clean:
	rm -rf build
