# NOVICA build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sim test pytest signoff clean review review-phases-off review-iref-late review-done-phi1 review-done-phi2 review-settle-codes

all: build/novica_trim.vvp

# trim logic for d_cosim
build/novica_trim.vvp: rtl/novica_trim.sv
	mkdir -p build
	iverilog -g2012 -s novica_trim -o $@ $<

# chain bench at one corner
sim: all
	$(SIGNOFF) sim signoff/novica.toml chain --corner $(CORNER)

# review runs kept out of CI, at the cold slow corner
review-phases-off: all
	$(SIGNOFF) sim signoff/novica.toml chain --corner ss_cold --samples 0 --at phases_in_trim=0 --out build/review-phases-off

review-iref-late: all
	$(SIGNOFF) sim signoff/novica.toml chain --corner ss_cold --samples 0 --at iref_delay=30e-6 --out build/review-iref-late

# trim ends 0.3 us before phi1 ends, or in mid-phi2, with the lines 1 V apart
LINES_APART := --at frame_delay=5e-6 --at vrst_p=2.5 --at vrst_n=1.5 --at third_sign=-1

review-done-phi1: all
	$(SIGNOFF) sim signoff/novica.toml chain --corner ss_cold --samples 0 --at release_delay=1.95e-6 $(LINES_APART) --out build/review-done-phi1

review-done-phi2: all
	$(SIGNOFF) sim signoff/novica.toml chain --corner ss_cold --samples 0 --at release_delay=3.75e-6 $(LINES_APART) --out build/review-done-phi2

# settling with the trim code at both ends
review-settle-codes: all
	$(SIGNOFF) sim signoff/novica.toml settle --corner ss_hot,ff_cold --at code=0,63 --out build/review-settle-codes

review: review-phases-off review-iref-late review-done-phi1 review-done-phi2 review-settle-codes

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: all pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
