# ORADET

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR := build/signoff/oradet.sim.resonance/spec/resonance/tt

.PHONY: all rtl pytest signoff test sim clean ctrl-bench hf-threshold

all: test

# Compile the control logic for d_cosim
rtl: build/rtl/oradet_ctrl.vvp

build/rtl/oradet_ctrl.vvp: rtl/oradet_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

pytest: rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Run every configuration whole
signoff: rtl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

# Whole-circuit resonance at tt and its plot
sim: rtl
	signoff sim signoff/oradet.toml resonance --corner tt
	$(PYTHON) benches/plot_resonance.py $(SIM_DIR) doc/resonance_tt.png

clean:
	rm -rf build

# Control logic bench in Icarus, the rows of the logic cases
ctrl-bench:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/oradet_ctrl_tb.vvp rtl/oradet_ctrl.sv tests/rtl/oradet_ctrl_tb.sv
	vvp -n build/rtl/oradet_ctrl_tb.vvp

# Sensor threshold at 155 MHz, core alone at ss_cold (outside CI)
hf-threshold:
	signoff sim signoff/oradet.toml hf_threshold --corner ss_cold
