# x3 sub-sampling mixer on SG13G2

SIGNOFF ?= signoff
CONFIG := signoff/mixer.toml
REVIEW := review/review.toml
CORNER ?= tt

.PHONY: check test signoff demo duty stability review-r1 review-r3 review-r5 clean

check: test signoff

test:
	tclsh tests/all.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

demo:
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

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

crossings:
	tclsh review/crossings.test
	tclsh review/crossings.tcl run $(CROSSING_JOBS) $(SIGNOFF)
	tclsh review/crossings.tcl table
