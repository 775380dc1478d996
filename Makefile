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

# Controller bench around the model
ctrl_bench:
	bash benches/ctrl_bench.sh
	grep -q '^failures = 0$$' build/ctrl/wf_ctrl_tb.log

# Model characterisation and agreement at one corner
.PHONY: model ctrl_flow plots noise
model:
	signoff sim $(CONFIG) model --corner tt --out build/model

# Stock OpenROAD flow of the controller
ctrl_flow:
	bash flow/ctrl_flow.sh

# Datasheet plots from a sign-off run
PLOT_RUN ?= build/signoff/wispflash
PLOT_NAME ?= $(PLOT_RUN)
plots:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py --run $(PLOT_RUN) --name "$(PLOT_NAME)" --out doc

# Input-referred noise estimate of the schematic slice 1
noise:
	signoff sim $(STUDIES) noise --schematic --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/noise

# Regenerate the trim_mismatch stimuli
stimulus:
	$(PYTHON) benches/trim_schedule.py

# Tests of the project's own code
test: cosim
	$(PYTHON) -m pytest -v tests

# Typical-corner ramp with its codes
ramp: cosim layout
	signoff sim $(CONFIG) ramp --corner tt

# Trim search of every slice at the four corners, after lead-in decisions from below and from above
.PHONY: trim_all cross_temperature

trim_all: layout
	TRIM_SLICES="1 2 3 4 5 6 7" TRIM_LEADS="below above" signoff sim $(CONFIG) trim --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out build/trim_all

# Trim codes found at 0 C applied at 85 C and the reverse, with mismatch
cross_temperature:
	for corner in tt ss_cold; do \
	  $(PYTHON) benches/cross_temperature.py --corner $$corner --out build/cross_temperature/$$corner || exit 1; \
	done

# Kick studies of the schematic slices
.PHONY: kick_charge cal_conv
STUDIES := benches/studies.toml

kick_charge:
	signoff sim $(STUDIES) kick_charge --schematic --corner tt,ff_cold -j 2 --out build/studies/kick_charge

cal_conv:
	signoff sim $(STUDIES) cal_conv --schematic --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out build/studies/cal_conv

# Decisions 1 to 4 mV either side of each tap, with the sign-off's mismatch samples
.PHONY: trim_margins
trim_margins: cosim layout
	signoff sim $(STUDIES) trim_mismatch --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out build/studies/trim_margins

# Each block's shortest bench at the crossings of the ranges, on the drawn slices
.PHONY: crossings
crossings: cosim layout
	signoff sim $(STUDIES) slice_delay kickback stress --corner ff_low_hot,ss_rc_low,ff_rc_high -j 4 --out build/studies/crossings

# Slice layouts, one GDS for each tap
.PHONY: layout layout_png
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	$(LAYOUT_PYTHON) layout/wf_slice.py --out build/layout

# Picture of slice 1 for the documents
layout_png: layout
	$(LAYOUT_PYTHON) layout/wf_slice_png.py build/layout/wf_slice1.gds doc/wf_slice1_drawn_layout.png --width 1400

# Whole sign-off
signoff: cosim layout
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
