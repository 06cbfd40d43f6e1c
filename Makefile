# lahqo: simulations, tests and sign-off. Run from the project's root.
# `make sim`   runs the oscillator at tt (the trim bench: start-up, trim search, runs at the code)
# `make test`  runs the pytest tests, the trim search's own bench and the whole sign-off

PYTHON  ?= python3
CONFIG  := signoff/lahqo.toml
CORNER  ?= tt
BUILD   := build

.PHONY: all sim bench test pytest rtl-test signoff plots clean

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

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf $(BUILD) spec
