# NOVICA build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all layout rules sim crossings mismatch test pytest signoff clean review review-phases-off review-iref-late review-done-phi1 review-done-phi2 review-settle-codes

DRAWN := novica_ota novica_cmfb novica_caparray
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

all: build/novica_trim.vvp layout

# drawn blocks from the kit's PCells
layout: $(DRAWN:%=build/gds/%.gds)

# The kit's PCell library writes each module it loads to one fixed name in TMPDIR and deletes it after, so
# two KLayout runs that start together can lose a module: every run gets a TMPDIR of its own, and the kit's
# path is given to the drawing runs alone.
build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	scratch=$$(mktemp -d) && KLAYOUT_PATH=$(KIT_KLAYOUT) TMPDIR=$$scratch klayout -zz -r $<; \
		status=$$?; rm -rf "$$scratch"; exit $$status

# LU.b and wide-line spacing figures of every drawn block, also the bench rules of signoff/novica.toml
rules: layout
	$(PYTHON) layout/rules.py $(DRAWN:%=build/gds/%.gds) > build/rules.txt || { cat build/rules.txt; exit 1; }
	@cat build/rules.txt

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

# shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS := ss_cold,ff_hot_low,ss_bcs_hot,ff_wcs_cold

crossings: all
	$(SIGNOFF) sim sweeps/crossings.toml settle stability --corner $(CROSSINGS) --out build/crossings/core
	$(SIGNOFF) sim sweeps/crossings.toml chain --corner $(CROSSINGS) --samples 0 --out build/crossings/chain

# mismatch beyond CI: another seed for the chain, and the spread of gain error
mismatch: all
	$(SIGNOFF) sim sweeps/mismatch.toml chain --corner ss_hot,ss_cold --samples 24 --seed 2 --out build/mismatch/chain
	$(SIGNOFF) sim sweeps/mismatch.toml settle --corner tt,ss_hot,ss_cold,ff_cold --samples 8 --out build/mismatch/settle

review: review-phases-off review-iref-late review-done-phi1 review-done-phi2 review-settle-codes

# error model's frame map, FPN against trim bits and noise against temperature, from its tt block runs
.PHONY: model-sweeps
model-sweeps: all
	NOVICA_MODEL_SWEEPS=$(CURDIR)/build/model-sweeps $(SIGNOFF) sim signoff/novica.toml model --corner tt --out build/model-sweeps

# datasheet plots from a full run's folders and the mismatch run, labelled with the run that made them
DATASHEET_RUN ?= build/signoff/novica
DATASHEET_LABEL ?= signoff run signoff/novica.toml
.PHONY: datasheet
datasheet:
	$(PYTHON) doc/datasheet_plots.py --label "$(DATASHEET_LABEL)" \
		--settle-log $(DATASHEET_RUN)/spec/settle/tt/run.log --chain $(DATASHEET_RUN)/spec/chain \
		--noise $(DATASHEET_RUN)/spec/noise/ff_cold_temp_85 --frame $(DATASHEET_RUN)/spec/model/tt/frame.csv

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration at once, so the drawn blocks' short runs fill the cores beside the channel's long ones
signoff: all
	$(MAKE) --no-print-directory -j $(words $(CONFIGS)) -O $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	@echo "signoff run signoff/$*.toml"
	$(SIGNOFF) run signoff/$*.toml

test: all pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

.PHONY: logic flow

# trim logic benches in Icarus, failing on any failure or unknown output
logic:
	mkdir -p build/logic
	benches/logic.sh > build/logic/figures.txt || { cat build/logic/figures.txt; exit 1; }
	@cat build/logic/figures.txt
	@grep -qx "failures = 0" build/logic/figures.txt || { echo "the logic bench failed"; exit 1; }
	@grep -qx "unknown_outputs = 0" build/logic/figures.txt || { echo "unknown outputs after reset"; exit 1; }

# trim logic through the stock OpenROAD flow into build/flow, printing its figures
flow:
	flow/run_flow.sh
