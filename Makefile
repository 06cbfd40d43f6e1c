# lahqo: simulations, tests and sign-off. Run from the project's root.
# `make sim`   runs the oscillator at tt (the trim bench: start-up, trim search, runs at the code)
# `make test`  runs the pytest tests, the trim search's own bench and the whole sign-off

PYTHON  ?= python3
CONFIG  := signoff/lahqo.toml
CORNER  ?= tt
BUILD   := build

.PHONY: all sim bench test pytest rtl-test signoff plots layout clean

all: test

sim:
	signoff sim $(CONFIG) trim --corner tt

# One bench at one corner while designing: make bench BENCH=cdta CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest rtl-test signoff

pytest:
	$(PYTHON) -m pytest -q tests

rtl-test: $(BUILD)/rtl/trim_search_tb.vvp
	cd $(BUILD)/rtl && vvp -n trim_search_tb.vvp | tee trim_search_tb.log
	grep -q '^failures = 0$$' $(BUILD)/rtl/trim_search_tb.log

$(BUILD)/rtl/trim_search_tb.vvp: rtl/trim_search.sv tb/trim_search_tb.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ rtl/trim_search.sv tb/trim_search_tb.sv

signoff: layout
	for config in signoff/*.toml; do signoff run $$config || exit 1; done

# Drawn cells: each script writes build/layout/CELL.gds (never committed)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(BUILD)/layout
	$(MAGIC) $< > $(BUILD)/layout/$*.log 2>&1
	test -s $@

plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf $(BUILD) spec
