# ----------------------------------------------------------------------------
# Makefile  lahqo simulations, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lahqo.toml
CORNER  ?= tt
BUILD   := build
JOBS    ?= 2
SAMPLES ?= 8

# The Python packages live in build/venv, first on PATH, so the benches' post scripts, which
# call python3, find them as well. The host's python3 is taken before PATH changes.
VENV        := $(BUILD)/venv
HOST_PYTHON := $(shell command -v python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv sim trim trim-mismatch crossings bench fcode spectrum noise test pytest lint rtl-test flow signoff plots datasheet-plots layout layout-png clean

all: test

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- Simulations ----

# Oscillator from enable at the nominal code 70 (the phase bench without mismatch), and its plot
sim: layout venv
	signoff sim $(CONFIG) phase --corner tt --samples 0 -j 1 --out $(BUILD)/sim
	$(PYTHON) tools/plots.py $(BUILD)/sim/spec/phase/tt/phase.txt --out $(BUILD)/sim \
	    --run "make sim: phase bench at tt, code 70"

# Power-up with the trim search, at one corner
trim: layout venv
	LAHQO_JOBS=3 signoff sim $(CONFIG) trim --corner $(CORNER) -j 3 --out $(BUILD)/trim

# Trim over the first SAMPLES fixed-seed mismatch samples at tt. The configuration adds one
# sampled row on the trimmed frequency and lives in build/, because CI signs off every
# configuration in signoff/.
trim-mismatch: layout venv
	mkdir -p $(BUILD)/trim-mismatch
	printf '%s\n' 'include = "$(CONFIG)"' '' '[[spec]]' 'name = "f_trim_mismatch"' \
	    'figure = "trim.f_mhz"' 'min = 4.925' 'max = 5.075' 'unit = "MHz"' 'samples = $(SAMPLES)' \
	    'about = "Frequency after trim over mismatch samples at tt"' > $(BUILD)/trim-mismatch.toml
	-LAHQO_JOBS=1 signoff sim $(BUILD)/trim-mismatch.toml trim --corner tt --samples $(SAMPLES) \
	    -j $(JOBS) --out $(BUILD)/trim-mismatch/run
	@{ echo "| sample | search code | code | f (MHz) | io1 (uA) | trim time (us) | result |"; \
	   echo "|---|---|---|---|---|---|---|"; \
	   for run in $$(ls -dv $(BUILD)/trim-mismatch/run/spec/trim/tt_sample_*); do \
	       log=$$run/command.log; \
	       get() { sed -n "s/^$$1 = //p" $$log 2>/dev/null | tail -n 1; }; \
	       f=$$(get f_mhz); \
	       if [ -z "$$f" ]; then \
	           result="failed: $$(grep -h 'trim.py:' $$log 2>/dev/null | tail -n 1 | cut -c1-120)"; \
	       elif awk "BEGIN { exit !($$f >= 4.925 && $$f <= 5.075) }"; then result=met; \
	       else result=miss; fi; \
	       echo "| $${run##*_} | $$(get search_code) | $$(get code) | $$f | $$(get amp_ua) | $$(get t_trim_us) | $$result |"; \
	   done; } > $(BUILD)/trim-mismatch/summary.md
	cat $(BUILD)/trim-mismatch/summary.md

# Each block's shortest bench at the corner crossings, outside CI; writes doc/crossings.md
crossings: layout venv
	JOBS=$(JOBS) $(PYTHON) tools/crossings.py

# One bench at one corner while designing: make bench BENCH=cdta CORNER=ss_cold
bench: layout venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS) --out $(BUILD)/$(BENCH)

# ---- Model (outside CI) ----

# The model bench at every corner, one after the other; model/fcode.csv from their tables
fcode: layout venv
	for corner in tt ss_cold ss_hot ff_cold; do \
	    signoff sim $(CONFIG) model --corner $$corner --samples 0 -j 1 --out $(BUILD)/fcode/$$corner || exit 1; \
	done
	$(PYTHON) tools/fcode.py $(BUILD)/fcode --out model/fcode.csv

# Long io1 spectrum of the model's nonlinear equations, on the block runs of the model bench at tt
spectrum: layout venv
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out $(BUILD)/spectrum
	$(PYTHON) model/spectrum.py $(BUILD)/spectrum/spec/model/tt/parameters.json --out doc/plots/model_spectrum_tt.png

# Close-in amplitude noise of io1, an estimate from .noise of the blocks at tt
noise: layout venv
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out $(BUILD)/noise
	SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/noise/spice $(PYTHON) model/noise.py $(BUILD)/noise/spec/model/tt

# ---- Tests and sign-off ----

test: pytest rtl-test signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# The logic after proc must hold no latch and pass Yosys's checks
RTL := rtl/trim_search.sv rtl/lahqo_ctrl.sv
lint:
	yosys -q -p 'read_slang $(RTL) --top lahqo_ctrl; hierarchy -check -top lahqo_ctrl; proc; check -assert' \
	    -p 'select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr'

rtl-test: lint venv
	mkdir -p $(BUILD)/rtl
	SIGNOFF_DIR=$(BUILD)/rtl $(PYTHON) benches/logic.py | tee $(BUILD)/rtl/logic.log
	grep -q '^failures = 0$$' $(BUILD)/rtl/logic.log
	grep -q '^reset_unknown = 0$$' $(BUILD)/rtl/logic.log

# The logic through the stock OpenROAD flow (the flow bench), and a picture of its routing in doc/
FLOW_GDS := $(BUILD)/flow/results/sky130hd/logic/base/6_final.gds

flow: venv
	SIGNOFF_DIR=$(BUILD)/flow $(PYTHON) benches/flow.py
	$(LAYOUT_PYTHON) tools/layout_png.py --gds $(FLOW_GDS) --png doc/flow_routed.png --routing --width 640 --height 640

# Every configuration in signoff/ but the locked limits it includes, each to its verdict
signoff: layout venv
	status=0; for config in $$(ls signoff/*.toml | grep -v "\.limits\.toml$$"); do signoff run $$config || status=1; done; exit $$status

# Drawn cells: each script writes build/layout/CELL.gds (never committed)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(BUILD)/layout
	$(MAGIC) $< > $(BUILD)/layout/$*.log 2>&1
	test -s $@

plots: venv
	$(PYTHON) tools/plots.py $(BUILD)/trim/spec/trim/tt

# Datasheet plots from a finished sign-off run, named in their titles: make datasheet-plots RUN=C11
SIGNOFF_RUN ?= $(BUILD)/signoff/lahqo
datasheet-plots: venv
	$(PYTHON) tools/plots.py $(SIGNOFF_RUN)/spec/trim/tt --out doc/plots --run "run $(RUN)"
	$(PYTHON) tools/datasheet_plots.py $(SIGNOFF_RUN) --name "run $(RUN)"

# Pictures of the drawn cells in doc/, with KLayout's Python module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-png: layout
	$(LAYOUT_PYTHON) tools/layout_png.py ota cdu caps

clean:
	rm -rf $(BUILD) spec
