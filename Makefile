# x3 sub-sampling mixer on SG13G2

SIGNOFF ?= signoff
CONFIG := signoff/mixer.toml
REVIEW := review/review.toml
CORNER ?= tt

.PHONY: check test signoff demo duty stability review-r1 review-r3 review-r5 clean
.PHONY: starving starving-shift l-shift duty-crossings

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

# Starving current in both ranges at the trip point, every corner and crossing
starving:
	$(SIGNOFF) sim $(REVIEW) starving --corner tt,ss_cold,ff_hot --out build/design/starving
	$(SIGNOFF) sim $(REVIEW) starving --corner ss_cold --at temp=85 --out build/design/starving_ss_85c
	$(SIGNOFF) sim $(REVIEW) starving --corner ff_hot --at temp=-40 --out build/design/starving_ff_m40c
	$(SIGNOFF) sim $(REVIEW) starving --corner ff_hot --at vdd=1.08 --out build/design/starving_ff_1v08
	$(SIGNOFF) sim $(REVIEW) starving --corner ss_cold --at vdd=1.32 --out build/design/starving_ss_1v32
	$(SIGNOFF) sim $(REVIEW) starving --corner ss_cold --at vdd=1.32 --at temp=85 --out build/design/starving_ss_1v32_85c

# Code 15 with the starving current moved by 10 % both ways
starving-shift:
	$(SIGNOFF) sim $(REVIEW) starving_shift --corner tt --out build/design/starving_shift

# Pulse-end shift for 2 nm more L on each device of the phase-0 path
l-shift:
	$(SIGNOFF) sim $(REVIEW) l_shift --corner tt --out build/design/l_shift

# Duty benches at the crossings
duty-crossings:
	for bench in duty_810 duty_302; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ss_cold --at temp=85 --out build/design/$${bench}_ss_85c || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ff_hot --at temp=-40 --out build/design/$${bench}_ff_m40c || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ff_hot --at vdd=1.08 --out build/design/$${bench}_ff_1v08 || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ss_cold --at vdd=1.32 --out build/design/$${bench}_ss_1v32 || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ss_cold --at vdd=1.32 --at temp=85 --out build/design/$${bench}_ss_1v32_85c || exit 1; \
	done

clean:
	rm -rf build
