# wispflash make targets

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/wispflash.toml
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
COSIM := build/cosim
PDK_ROOT ?= /opt/pdk
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: all cosim loopback ctrl_bench test ramp signoff stimulus pending clean

all: cosim

# Controller library for d_cosim
cosim: $(COSIM)/wf_ctrl_cosim/wf_ctrl_cosim.so

$(COSIM)/wf_ctrl_cosim/wf_ctrl_cosim.so: rtl/wf_ctrl_cosim.sv rtl/wf_ctrl.sv rtl/cosim_build.py
	$(PYTHON) rtl/cosim_build.py --top wf_ctrl_cosim --out $(COSIM)/wf_ctrl_cosim --kit rtl/wf_ctrl_cosim.sv rtl/wf_ctrl.sv

# Port loopback through d_cosim
loopback:
	$(PYTHON) rtl/cosim_build.py --top wf_ctrl_loopback --out $(COSIM)/wf_ctrl_loopback tests/cases/wf_ctrl_loopback.sv
	cd $(COSIM) && ROOT=$(CURDIR) ngspice -b $(CURDIR)/tests/cases/loopback.sp > loopback.log 2>&1; grep -E '^(wrong|bits_)' loopback.log
	grep -q '^bits_walked = 53$$' $(COSIM)/loopback.log && grep -q '^wrong_bits = 0$$' $(COSIM)/loopback.log

# Controller logic bench
ctrl_bench:
	mkdir -p build/ctrl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o build/ctrl/wf_ctrl_tb.vvp tb/wf_ctrl_tb.sv rtl/wf_ctrl.sv $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/ctrl/wf_ctrl_tb.vvp > build/ctrl/wf_ctrl_tb.log; grep -E '^(case [0-9]+:|checks|failures|FAIL)' build/ctrl/wf_ctrl_tb.log
	grep -q '^failures = 0$$' build/ctrl/wf_ctrl_tb.log

# Regenerate the trim_mismatch stimulus
stimulus:
	$(PYTHON) benches/trim_schedule.py

# Tests of the project's own code
test: cosim
	$(PYTHON) -m pytest -v tests

# Typical-corner ramp with its codes
ramp: cosim
	signoff sim $(CONFIG) ramp --corner tt

# Whole sign-off
signoff: cosim
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
