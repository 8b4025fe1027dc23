# Arecto build and checks

SHELL := /bin/bash
CONFIG := signoff/arecto.toml
CORNER ?= typ
BENCH ?= converter
JOBS ?= $(shell nproc)

COSIM := build/cosim/sar_cosim.vvp
RTL := rtl/sar_control.sv

.PHONY: all build netlists layout layout-png cosim test logic flow converter sim signoff pending clean crossed converter-mismatch linearity datasheet-runs datasheet-plots budget

all: build

# Build what the benches load, and a fresh copy of each generated netlist
build: cosim build/gen/cdac_array.spice layout

build/gen/cdac_array.spice: scripts/gen_cdac_array.tcl
	@mkdir -p $(dir $@)
	tclsh scripts/gen_cdac_array.tcl $@

# Rewrite the committed netlists from their generators
netlists:
	tclsh scripts/gen_cdac_array.tcl circuits/cdac_array.spice

# Draw the CDAC array, and its picture for the documents
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/cdac_array.py build/layout/cdac_array.gds

layout-png: layout
	klayout -zz -r layout/cdac_array_png.py -rd gds=build/layout/cdac_array.gds -rd png=doc/cdac_array_layout.png

cosim: $(COSIM)

$(COSIM): $(RTL) benches/cosim/sar_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s sar_cosim $^

# Run the project's own tests
test: build
	tclsh tests/run_tests.tcl

# Run the logic bench (signoff's bench 'logic')
logic:
	tclsh tests/logic/run.tcl

# Take the controller through the stock OpenROAD flow and time it at slow and fast
flow:
	tclsh flow/flow.tcl

# Run the converter at typical and print its codes beside the model's
# Each code is printed from the deck's log as it comes out, then the block runs
# and the model follow.
CODES := build/signoff/converter/spec/converter/typ/command.log
converter: build
	@rm -rf build/signoff/converter
	@echo "converter: about 10 minutes on transistors, then 2 minutes of block runs and the model"
	@signoff sim $(CONFIG) converter --corner typ --samples 0 -j $(JOBS) --out build/signoff/converter > build/converter.txt 2>&1 & \
	pid=$$!; \
	tail --pid=$$pid -F -n +1 build/signoff/converter/spec/converter/typ/converter.log 2>/dev/null | grep --line-buffered '^conversion'; \
	wait $$pid; status=$$?; cat build/converter.txt; exit $$status
	@echo "input (mV), code and model code of each conversion:"
	@paste -d ' ' <(sed -n 's/^input_mv = //p' $(CODES)) <(sed -n 's/^code = //p' $(CODES)) <(sed -n 's/^model_code = //p' $(CODES))

# Run one bench at one corner
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

# Run the whole sign-off
signoff: build
	signoff run $(CONFIG) -j $(JOBS)

# Run each block's shortest bench at the crossed corners and write doc/corners.rst
crossed: build
	tclsh scripts/crossed.tcl

# Run a DC ramp through the nominal model at every corner, for DNL and INL
CORNERS := typ,slow_cold,fast_hot
linearity: build
	signoff sim $(CONFIG) model_ramp --corner $(CORNERS) --samples 0 -j 3 --out build/datasheet/ramp

# Run the model's SNDR draws and its DC ramp at every corner, for the datasheet
datasheet-runs: linearity
	signoff sim $(CONFIG) model_sndr --corner $(CORNERS) --samples 0 -j 3 --out build/datasheet/sndr

# Take the model's error terms one at a time out of 20 draws at every corner
# Run it as make -j3 budget, after make datasheet-runs, whose draws it reads.
BUDGET := build/budget/typ.txt build/budget/slow_cold.txt build/budget/fast_hot.txt
budget: $(BUDGET)
	@for file in $(BUDGET); do echo "$$file:"; cat $$file; done

build/budget/%.txt: build/datasheet/sndr/spec/model_sndr/%/command.log
	@mkdir -p $(dir $@)
	tclsh scripts/model_budget.tcl $(dir $<) build/budget/$* > $@.part
	mv $@.part $@

# Draw the datasheet's plots from the runs of make datasheet-runs
datasheet-plots:
	tclsh scripts/datasheet_plots.tcl build/datasheet doc

# Run the converter on two fixed-seed mismatch samples at typical
converter-mismatch: build
	signoff sim corners/mismatch.toml converter --corner typ -j $(JOBS) --out build/mismatch

pending:
	@cat signoff/pending

clean:
	rm -rf build
