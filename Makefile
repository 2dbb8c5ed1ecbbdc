# x3 sub-sampling mixer on SG13G2

SIGNOFF ?= signoff
CONFIG := signoff/mixer.toml
CONFIGS := signoff/mixer_core.toml signoff/mixer.toml
REVIEW := review/review.toml
CORNER ?= tt

.PHONY: check test signoff demo duty stability review-r1 review-r3 review-r5 layout layout-png clean

check: test signoff

test:
	tclsh tests/all.tcl

# The core's configuration goes first, because the chain simulates its extraction.
# Both run even when one fails, so the log holds every verdict.
signoff: layout
	status=0; for config in $(CONFIGS); do \
	    echo "== signoff $$(basename $$config .toml)"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

demo:
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

# LAYOUT

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_core.tcl </dev/null

layout-png: layout
	$(PYTHON_EXE) doc/layout_png.py build/layout/mixer_core.gds doc/mixer_core_layout.png

# DESIGN RUNS

review-r1:
	$(SIGNOFF) sim $(REVIEW) core_codes --corner tt

duty:
	$(SIGNOFF) sim $(CONFIG) duty_810 --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) duty_302 --corner $(CORNER)

review-r3:
	$(SIGNOFF) sim $(REVIEW) lo_skew --corner tt --samples 20

review-r5:
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(CONFIG) stability --corner $$corner || exit 1; done

clean:
	rm -rf build

# CROSSINGS
# One signoff run for each crossing with the blocks' shortest benches, outside CI.
# CROSSING_JOBS caps the cores of each run.

CROSSING_JOBS ?= 4

.PHONY: crossings

# The chain benches simulate the core's extraction.
crossings: layout

crossings:
	tclsh review/crossings.tcl run $(CROSSING_JOBS) $(SIGNOFF)
	tclsh review/crossings.tcl table
