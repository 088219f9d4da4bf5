# satbias build and tests

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/trim_logic.vvp

.PHONY: all logic gmid layout function test unit signoff plots logic-bench logic-reset clean

all: logic gmid layout function

# Co-simulation model of the trim logic
logic: $(LOGIC)

$(LOGIC): rtl/trim_logic.sv tb/trim_logic_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s trim_logic_cosim $^

# Self-checking logic testbench and reset test in Icarus
build/logic/%.vvp: rtl/trim_logic.sv tb/%.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s $* $^

logic-bench: build/logic/trim_logic_tb.vvp
	vvp -n $<

logic-reset: build/logic/trim_logic_reset_tb.vvp
	vvp -n $<

# gm/ID tables for sizing
gmid: build/gmid/sg13_hv_nmos_typical.csv

build/gmid/sg13_hv_nmos_typical.csv: tools/gmid.py tools/kit.py
	$(PYTHON) tools/gmid.py build

# Bandgap cell from the kit's PCells
layout: build/gds/bandgap.gds

build/gds/bandgap.gds: layout/bandgap.py
	$(PYTHON_EXE) layout/bandgap.py $@

# Main job: function bench at the typical corner
function: logic
	signoff sim signoff/satbias.toml function --corner typical
	@grep -h "^iload_ma" build/signoff/satbias.sim.function/spec/function/typical/run.log

plots:
	$(PYTHON) tools/plots.py
	$(PYTHON_EXE) layout/bandgap.py build/gds/bandgap.gds --png doc/plots/bandgap_layout.png

unit: logic
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

test: unit signoff

clean:
	rm -rf build
