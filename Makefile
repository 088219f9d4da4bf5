# satbias build and tests

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/trim_logic.vvp
OPENVAF ?= openvaf
MODEL := build/model/satbias.osdi

.PHONY: all deps logic gmid layout model function test unit signoff plots area noise logic-bench logic-reset startup-mismatch crossed model-trim model-temperature clean

all: logic gmid layout function

# Python packages of the tests and plots
deps:
	@$(PYTHON) -c "import pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir pytest matplotlib

# Co-simulation model of the trim logic
logic: $(LOGIC)

$(LOGIC): rtl/trim_logic.sv tb/trim_logic_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s trim_logic_cosim $^

# Self-checking logic testbench and reset test in Icarus
build/logic/%.vvp: rtl/trim_logic.sv tb/%.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s $* $^

# The testbench includes the model's parameters from tb/
build/logic/trim_logic_tb.vvp: rtl/trim_logic.sv tb/trim_logic_tb.sv tb/model_parameters.svh
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -I tb -o $@ -s trim_logic_tb rtl/trim_logic.sv tb/trim_logic_tb.sv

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

# Verilog-A model, compiled for any x86-64 host
model: $(MODEL)

$(MODEL): model/satbias.va
	@mkdir -p $(dir $@)
	$(OPENVAF) --target_cpu generic -o $@ $<

# Main job: function bench at the typical corner
function: logic
	signoff sim signoff/satbias.toml function --corner typical
	@grep -h "^iload_ma" build/signoff/satbias.sim.function/spec/function/typical/run.log

# Start-up at the slow corner on the 1 ms ramp, 50 mismatch samples (outside CI)
startup-mismatch:
	signoff sim signoff/satbias.toml startup --corner slow --samples 50 --at ramp_time=1e-3 -j 2 --out build/signoff/startup_mismatch

# Short benches at the crossed corners, once (outside CI)
CROSSED := benches/crossed/crossed.toml
CROSSED_BENCHES := function active powerdown wakeup logic_loss bandgap_loop channel_loop comparator_offset

crossed: logic
	signoff sim $(CROSSED) $(CROSSED_BENCHES) --out build/signoff/crossed/benches -j 2 --samples 0
	signoff sim $(CROSSED) startup --at ramp_time=1e-6 --out build/signoff/crossed/startup -j 2 --samples 0

# Output noise by .noise at the three sign-off corners (outside CI)
noise: layout
	signoff sim benches/records/records.toml noise --corner typical,slow,fast --samples 0 -j 2 --out build/signoff/records

# Macro area from the drawn core's sign-off report and the logic flow's report under AREA_RUN (make signoff first)
AREA_RUN ?= build

area:
	$(PYTHON_EXE) tools/area.py --report $(AREA_RUN)/signoff/bandgap/report.json --flow $(AREA_RUN)/flow

# Long records of the model at each corner (outside CI)
RECORDS := model/records.toml

model-trim: model
	signoff sim $(RECORDS) model_trim --corner typical,slow,fast --samples 0 -j 2 --out build/signoff/model_trim

model-temperature: model
	signoff sim $(RECORDS) model_temperature --corner typical,slow,fast --samples 0 -j 2 --out build/signoff/model_temperature

# Datasheet plots from a signoff run of signoff/satbias.toml (PLOT_RUN), and the layout plot
PLOT_RUN ?= build/signoff/satbias

plots: deps
	$(PYTHON) tools/plots.py --run $(PLOT_RUN)
	$(PYTHON_EXE) layout/bandgap.py build/gds/bandgap.gds --png doc/plots/bandgap_layout.png

unit: deps logic
	$(PYTHON) -m pytest -q tests

signoff: logic layout model
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

test: unit signoff

clean:
	rm -rf build
