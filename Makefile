# Crusa build, tests and sign-off

PYTHON ?= .venv/bin/python
PYTHON_EXE ?= python3
IVERILOG ?= iverilog

RTL := rtl/crusa_ctrl.sv rtl/crusa_ctrl_cosim.sv

.PHONY: all gds plot plots venv test logic logic-check signoff crossings flow records records-settle records-lowest records-thd records-offset clean

all: build/crusa_ctrl.vvp build/crusa_model.vvp build/gds/crusa_core.gds

# Build the logic that ngspice loads through d_cosim
build/crusa_ctrl.vvp: $(RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ rtl/crusa_ctrl_cosim.sv rtl/crusa_ctrl.sv

# Build the real-number model around the same logic
build/crusa_model.vvp: model/crusa_model.sv rtl/crusa_ctrl.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ model/crusa_model.sv rtl/crusa_ctrl.sv

# Draw the amplifier core with the klayout module
gds: build/gds/crusa_core.gds

build/gds/crusa_core.gds: tools/draw_core.py
	@mkdir -p build/gds
	$(PYTHON_EXE) tools/draw_core.py $@

# Render the committed picture of the core
plot: build/gds/crusa_core.gds
	$(PYTHON_EXE) tools/plot_layout.py $< doc/crusa_core_layout.png

# Run the datasheet's benches at tt and draw their curves into doc/plots
plots: all venv
	signoff sim signoff/crusa.toml response noise step thd --corner tt --samples 0 -j 4 --out build/plots/runs
	$(PYTHON) tools/plot_datasheet.py build/plots/runs doc/plots --label "commit $$(git rev-parse --short HEAD)"

# Install the pinned Python packages of the scripts and tests
venv: .venv/bin/python

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	@touch $@

test: venv
	$(PYTHON) -m pytest -v tests

# Run the logic's testbench and reset test in Icarus
logic:
	bash benches/logic/run.sh

signoff: all venv
	signoff run signoff/core.toml
	signoff run signoff/crusa.toml

# Run each block's shortest bench at the crossings, outside CI
crossings: all venv
	$(PYTHON) tools/crossings.py

# Run the logic through the stock OpenROAD flow and time it at both corners
flow: venv
	bash tools/flow.sh

# Check the routed logic's power once at transistor level, outside CI, after make flow
# The window lies in the fast settle, because a run to ready would take hours.
logic-check: venv
	$(PYTHON) tools/logic_spice.py build/flow/results/sky130hd/crusa_ctrl/base --start 2.5m --stop 3.5m

# Run the model records that are too long for the transistors, outside CI
# The power-up records are compared with the xeq bench's runs at tt and at ff_hot, by default
# those of the last signoff run in this checkout.
XEQ ?= build/signoff/crusa/spec/xeq/tt/command.log
XEQ_HOT ?= build/signoff/crusa/spec/xeq/ff_hot/command.log

records: build/crusa_model.vvp build/crusa_model_nodither.vvp venv
	$(PYTHON) tools/model_records.py --xeq $(XEQ) --xeq-hot $(XEQ_HOT)

records-settle records-lowest records-thd: build/crusa_model.vvp venv
	$(PYTHON) tools/model_records.py --xeq $(XEQ) --xeq-hot $(XEQ_HOT) $(@:records-%=%)

records-offset: build/crusa_model.vvp build/crusa_model_nodither.vvp venv
	$(PYTHON) tools/model_records.py offset

# Build the model with the transfer always in the first sample period, for the offset records
build/nodither/crusa_ctrl.sv: rtl/crusa_ctrl.sv model/no_dither.patch
	@mkdir -p build/nodither
	cp rtl/crusa_ctrl.sv $@
	patch $@ model/no_dither.patch

build/crusa_model_nodither.vvp: model/crusa_model.sv build/nodither/crusa_ctrl.sv
	$(IVERILOG) -g2012 -o $@ model/crusa_model.sv build/nodither/crusa_ctrl.sv

clean:
	rm -rf build
