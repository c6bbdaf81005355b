# ORADET

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR := build/signoff/oradet.sim.resonance/spec/resonance/tt

.PHONY: all deps rtl pytest signoff test sim clean ctrl-bench

all: test

# Install the Python packages that the benches and plots import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# Compile the control logic for d_cosim
rtl: build/rtl/oradet_ctrl.vvp

build/rtl/oradet_ctrl.vvp: rtl/oradet_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

pytest: deps rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Run every configuration whole
signoff: rtl layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

# Whole-circuit resonance at tt and its plot
sim: deps rtl
	signoff sim signoff/oradet.toml resonance --corner tt
	$(PYTHON) benches/plot_resonance.py $(SIM_DIR) doc/resonance_tt.png

clean:
	rm -rf build

# Control logic bench in Icarus, the rows of the logic cases
ctrl-bench:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/oradet_ctrl_tb.vvp rtl/oradet_ctrl.sv tests/rtl/oradet_ctrl_tb.sv
	vvp -n build/rtl/oradet_ctrl_tb.vvp

# Sensor core layout from the kit's device generators
.PHONY: layout layout-png
layout: build/layout/oradet_core.gds

build/layout/oradet_core.gds: layout/oradet_core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/oradet_core.tcl </dev/null

# Picture of the core layout
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/oradet_core.gds doc/oradet_core_layout.png
