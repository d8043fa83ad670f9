# ----------------------------------------------------------------------------
# Makefile  NENLAD build, benches and tests
# ----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= typical

.PHONY: function test pytest signoff sizing refine decks plots layout clean

# Main job, the function bench at one corner
function:
	signoff sim signoff/nenlad.toml function --corner $(CORNER)

# Tests, then the whole sign-off on every configuration
test: pytest signoff

pytest:
	python3 -m pytest

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# Design steps, outside CI
sizing:
	python3 -m nenlad.sizing

refine:
	python3 tools/refine_ladder.py

decks:
	python3 tools/headroom_deck.py

plots:
	python3 tools/plots.py

# Drawn blocks, written and read inside build/layout so that the GDS name
# that Magic stores resolves from there
layout: build/layout/nenlad_sinks.gds

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/$*.tcl

clean:
	rm -rf build
