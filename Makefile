# NOVICA build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sim test pytest signoff clean review-phases-off review-iref-late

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
