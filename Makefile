# x3 sub-sampling mixer on SG13G2

SIGNOFF ?= signoff
CONFIG := signoff/mixer.toml
CONFIGS := signoff/mixer_core.toml signoff/mixer.toml
REVIEW := review/review.toml
CORNER ?= tt
SHARE_JOBS ?= 4

.PHONY: check test signoff demo duty stability review-r1 review-r3 review-r5 layout layout-png clean
.PHONY: starving starving-shift skew-shares restorer-trip model-params model-sweeps trim-search

check: test signoff

test:
	tclsh tests/all.tcl

# Both configurations run side by side on the built layout, each extracting the
# core itself, and both run even when one fails, so the log holds every verdict.
signoff: layout
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff $$(basename $$config .toml)"; \
	    cat build/$$(basename $$config .toml).signoff.log; \
	done; exit $$status

demo: layout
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

# Neighbour search for the best trim code at the three corners in both ranges.
# It rewrites benches/best_codes.dat, which gain_2g4 and gain_915 read.
trim-search: layout
	$(SIGNOFF) sim $(REVIEW) gain_search_2g4 gain_search_915 --corner tt,ss_cold,ff_hot --out build/design/trim_search
	tclsh review/best_codes.tcl build/design/trim_search > build/design/trim_search/best_codes.dat
	cp build/design/trim_search/best_codes.dat benches/best_codes.dat

# Starving current in both ranges at the trip point, every corner and crossing
starving:
	$(SIGNOFF) sim $(REVIEW) starving --corner tt,ss_cold,ff_hot --out build/design/starving
	$(SIGNOFF) sim $(REVIEW) starving --corner ss_cold --at temp=85 --out build/design/starving_ss_85c
	$(SIGNOFF) sim $(REVIEW) starving --corner ff_hot --at temp=-40 --out build/design/starving_ff_m40c
	$(SIGNOFF) sim $(REVIEW) starving --corner ff_hot --at vdd=1.08 --out build/design/starving_ff_1v08
	$(SIGNOFF) sim $(REVIEW) starving --corner ss_cold --at vdd=1.32 --out build/design/starving_ss_1v32
	$(SIGNOFF) sim $(REVIEW) starving --corner ss_cold --at vdd=1.32 --at temp=85 --out build/design/starving_ss_1v32_85c

# Trip points of the two lines' first restorers over 20 samples
restorer-trip:
	$(SIGNOFF) sim $(REVIEW) restorer_trip --corner tt --samples 20 --out build/design/restorer_trip

.PHONY: settle

# ON time and pulse-end skew for each LO period from start-up, code 0 of range 0
settle:
	$(SIGNOFF) sim $(REVIEW) settle --corner tt,ss_cold -j 2 --out build/design/settle

# Code 15 with the starving current moved by 10 % both ways
starving-shift:
	$(SIGNOFF) sim $(REVIEW) starving_shift --corner tt --out build/design/starving_shift

# Each phase-0 device's share of the pulse-end skew, from one-sigma moves of its
# L and its threshold, and the starved stage's share
skew-shares:
	SHARE_JOBS=$(SHARE_JOBS) $(SIGNOFF) sim $(REVIEW) skew_shares --corner tt --schematic --out build/design/skew_shares

# The model's parameter table for one corner from its block runs, committed as
# model/params/CORNER.params, and the model's long sweeps with that table
# (compression, IF response, gain against code)
model-params: layout
	$(SIGNOFF) sim $(REVIEW) model_params --corner $(CORNER) --out build/design/model_$(CORNER)
	mkdir -p model/params
	cp build/design/model_$(CORNER)/spec/model_params/$(CORNER)/model/ssmix_$(CORNER).params model/params/$(CORNER).params

model-sweeps:
	tclsh review/model_sweeps.tcl model/params/$(CORNER).params build/design/model_sweeps_$(CORNER)

clean:
	rm -rf build

# CROSSINGS
# One signoff run for each crossing with the blocks' shortest benches, outside CI.
# CROSSING_JOBS caps the cores of each run, and CROSSINGS names the crossings to run.

CROSSING_JOBS ?= 4
CROSSINGS ?= all

.PHONY: crossings

# The chain benches simulate the core's extraction.
crossings: layout

crossings:
	tclsh review/crossings.tcl run $(CROSSING_JOBS) "$(CROSSINGS)" $(SIGNOFF)
	tclsh review/crossings.tcl table
