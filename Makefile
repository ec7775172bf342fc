PYTHON3 ?= python3
YOSYS ?= yosys
IVERILOG ?= iverilog
VVP ?= vvp

VENV := build/venv
PYTHON := $(VENV)/bin/python
SINE_RUN := build/signoff/cadtrilevel.sim.sine/spec/sine/tt

export PYTHONPATH := $(CURDIR)/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv seq seq-sim test demo signoff ntf loop crossings mismatch comp-offset layout clean model plots spectrum spectrum-records spectrum-compare

all: seq seq-sim test

# PYTHON ENVIRONMENT
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# SEQUENCER
seq: build/spice/seq.spice

build/spice/seq.spice: rtl/seq.sv scripts/seq_synth.tcl
	mkdir -p build/spice
	TMPDIR=/tmp $(YOSYS) -q -l build/seq_synth.log -c scripts/seq_synth.tcl

seq-sim: build/seq_tb.vvp
	$(VVP) -n build/seq_tb.vvp | tee build/seq_tb.log
	tail -n 1 build/seq_tb.log | grep -q '^[0-9]* passed, 0 failed$$'

build/seq_tb.vvp: rtl/seq.sv tests/seq_tb.sv tests/check.svh
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -I tests -o $@ rtl/seq.sv tests/seq_tb.sv

# TESTS
test: venv seq seq-sim model
	$(PYTHON) -m pytest -q tests

# TOP-LEVEL CONVERSION AT TYPICAL
demo: venv seq
	@echo "demo: the sine bench at tt, a 1.3 ms transistor-level run of a few CPU minutes"
	signoff sim signoff/cadtrilevel.toml sine --corner tt
	$(PYTHON) -m cadtrilevel.plot $(SINE_RUN)/bits.txt doc/sine_tt.png

# LAYOUT
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) scripts/integ1_layout.py build/gds/integ1.gds

# SIGN-OFF
signoff: venv seq
	signoff run signoff/cadtrilevel.toml

# SWEEPS OUTSIDE CI
# Each prints a line per run and writes its table into doc/.
crossings: venv seq
	$(PYTHON) scripts/sweep.py crossings

mismatch: venv seq
	$(PYTHON) scripts/sweep.py mismatch

comp-offset: venv seq
	$(PYTHON) scripts/sweep.py comp_offset

# COEFFICIENTS
ntf: venv
	$(PYTHON) -m cadtrilevel.ntf

loop: venv
	$(PYTHON) -m cadtrilevel.loop

clean:
	rm -rf build

# FLOW
# The stock OpenROAD flow on the sequencer and the decimator, into build/flow.
.PHONY: flow
flow:
	@echo "flow: flow/run_flow.sh, the stock OpenROAD flow (sky130hd) on rtl/dec.sv and rtl/seq.sv, slow and fast corners"
	flow/run_flow.sh

# The routed netlist as kit cells with the synthesised netlist's ports, for the top-level benches.
.PHONY: seq-routed
seq-routed: build/spice/seq_routed.spice

build/spice/seq_routed.spice: flow/routed_spice.py build/flow/results/sky130hd/seq/base/6_final.v
	python3 flow/routed_spice.py build/flow/results/sky130hd/seq/base/6_final.v $@

build/flow/results/sky130hd/seq/base/6_final.v: rtl/seq.sv rtl/dec.sv flow/config.mk flow/dec.mk flow/seq.sdc flow/dec.sdc flow/report.tcl flow/run_flow.sh
	flow/run_flow.sh

# MODEL
# The real-number loop model as a self-running Verilator binary, built by the same command that
# python/cadtrilevel/model.py uses.
model: build/model/model_tb

build/model/model_tb: rtl/model/cadtrilevel_model.sv rtl/model/model_tb.sv python/cadtrilevel/model.py | venv
	$(PYTHON) -m cadtrilevel.model build build/model
	touch $@

# DATASHEET PLOTS
# Drawn from the run folders of the last whole sign-off run and from model runs on its parameters.
plots: venv model
	@echo "plots: model spectrum, decimated words, wake-up, DC transfer and SNDR sweeps from build/signoff/cadtrilevel/spec into doc/"
	$(PYTHON) -m cadtrilevel.datasheet build/signoff/cadtrilevel/spec doc

# TRANSISTOR SPECTRUM
# Four records of 2048 clocks at each corner, one for each tone phase, all started at once: about
# 90 CPU minutes each, outside CI. The model bench is run only for its parameter file, and it exits
# with 1 when a row such as sndr_margin misses, so only a missing file or another exit stops here.
SPECTRUM_CORNERS := tt ss_cold
SPECTRUM_PHASES := 0 90 180 270
spectrum: spectrum-records
	$(MAKE) spectrum-compare

spectrum-records: venv seq-routed layout model
	@mkdir -p build/spectrum
	@for corner in $(SPECTRUM_CORNERS); do for phase in $(SPECTRUM_PHASES); do \
	  echo "spectrum: 2048-clock transistor record at $$corner, tone phase $$phase, started"; \
	  ( signoff sim scripts/spectrum.toml spectrum --corner $$corner --at phase=$$phase \
	      --out build/spectrum/$${corner}_$$phase > build/spectrum/$${corner}_$$phase.log 2>&1; \
	    echo "spectrum: record at $$corner, tone phase $$phase, finished with exit $$?" ) & \
	done; done; wait

# The comparison alone, on the records already in build/spectrum.
spectrum-compare: venv model
	@for corner in $(SPECTRUM_CORNERS); do \
	  echo "spectrum: model bench at $$corner for its parameters"; \
	  signoff sim signoff/cadtrilevel.toml model --corner $$corner --out build/spectrum/model_$$corner; \
	  status=$$?; echo "spectrum: model bench at $$corner exited with $$status"; \
	  [ $$status -le 1 ] && [ -s build/spectrum/model_$$corner/spec/model/$$corner/params.txt ] || exit 1; \
	  $(PYTHON) -m cadtrilevel.transistor_spectrum $$corner \
	    build/spectrum/model_$$corner/spec/model/$$corner/params.txt doc/spectrum_$$corner.png \
	    $(foreach phase,$(SPECTRUM_PHASES),$(phase)=build/spectrum/$${corner}_$(phase)/spec/spectrum/$${corner}_phase_$(phase).0) \
	    > build/spectrum/$$corner.txt; status=$$?; cat build/spectrum/$$corner.txt; [ $$status = 0 ] || exit 1; \
	done
