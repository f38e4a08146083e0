# Bampipe: build what the benches need, run the main job, run the tests.

SHELL := /bin/bash
BUILD := build
RTL := rtl/bampipe_ctrl.sv rtl/bampipe_adder.sv rtl/bampipe_clock_gate.sv
COSIM := $(BUILD)/cosim/bampipe_ctrl_cosim.vvp
MODEL_SOURCES := model/tb_model.sv model/bampipe_model.sv $(RTL)
MODEL := $(BUILD)/model/bampipe_model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES := $(shell nproc)

.PHONY: all deps lint synth-check cosim model flow logic-trace layout layout-png chain sine step-check crossed noise datasheet pytest test clean

all: deps lint synth-check cosim model layout

# Python packages the benches and tests import
deps:
	@python3 -c "import numpy, pytest" 2>/dev/null || python3 -m pip install --quiet --no-input numpy pytest

lint:
	verilator --lint-only -Wall $(RTL)

# a quick proof that the control maps to gates; the routed flow is separate
synth-check: | $(BUILD)/rtl
	yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang $(RTL); synth -top bampipe_ctrl; check -assert"

cosim: $(COSIM)

$(COSIM): rtl/bampipe_ctrl_cosim.sv $(RTL) | $(BUILD)/cosim
	iverilog -g2012 -Wall -o $@ rtl/bampipe_ctrl_cosim.sv $(RTL)

# the real-number model that benches/model.py runs
model: $(MODEL)

# -fno-localize: Verilator 5.046 turns the model's seed into a local of each function that calls
# $dist_normal, so every draw starts again from seed 0. The touch is needed because Verilator skips
# a build whose sources are unchanged in content and leaves the executable's old date.
$(MODEL): $(MODEL_SOURCES) | $(BUILD)/model
	verilator --binary --timing -j $(CORES) -fno-localize --top-module tb_model -Mdir $(BUILD)/model/obj \
	  -o $(abspath $(MODEL)) $(MODEL_SOURCES) > $(BUILD)/model/verilator.log 2>&1 \
	  || { tail -20 $(BUILD)/model/verilator.log; exit 1; }
	touch $@

$(BUILD)/cosim $(BUILD)/rtl $(BUILD)/layout $(BUILD)/model:
	mkdir -p $@

# the control logic routed by the kit's stock ORFS on two threads at most (FLOW_CORES to set others), afresh each time
FLOW_DONE := $(BUILD)/flow/results/sky130hd/bampipe_ctrl/base/6_final.odb

flow: $(FLOW_DONE)

$(FLOW_DONE): $(RTL) flow/config.mk flow/constraint.sdc flow/run.sh
	bash flow/run.sh

# the logic bench's input trace: the chain's stimulus on the RTL with an ideal converter
logic-trace: | $(BUILD)/cosim
	iverilog -g2012 -Wall -o $(BUILD)/cosim/logic_trace.vvp tests/cases/logic_trace_tb.sv rtl/bampipe_ctrl_cosim.sv $(RTL)
	{ echo "* written by make logic-trace: tests/cases/logic_trace_tb.sv on the RTL, an ideal converter in place of the transistors"; \
	  vvp -n $(BUILD)/cosim/logic_trace.vvp; } > tests/cases/logic_trace.log
	grep -q "^WINDOW pd" tests/cases/logic_trace.log

# drawn cells: each Magic script places the kit's devices and writes NAME.gds in its working folder
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl | $(BUILD)/layout
	rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	test -s $@ || { tail -20 $(BUILD)/layout/$*.log; exit 1; }

# small pictures of the drawn cells for the documents (committed, outside CI)
layout-png: layout
	for gds in $(LAYOUTS); do \
	  $(PYTHON_EXE) layout/snapshot.py $$gds doc/$$(basename $$gds .gds)_layout.png || exit 1; \
	done

# the main job: the whole converter at typical, its codes and figures
chain: all flow
	signoff sim signoff/bampipe.toml chain --corner tt
	grep -h "^CODE\|^WEIGHT" $(BUILD)/signoff/bampipe.sim.chain/spec/chain/tt/chain.log

sine: all
	signoff sim signoff/bampipe.toml sine --corner tt

# OUTSIDE CI
# the chain deck at 0.1 ns maximum step against the usual 0.5 ns, at typical; this mode prints
# none of the chain's rows, so only the step figure decides
step-check: all
	-CHAIN_MAX_STEP_NS=0.1 signoff sim signoff/sweeps/step.toml chain --corner tt
	grep -h "^step_moved_lsb" $(BUILD)/signoff/step.sim.chain/spec/chain/tt/command.log

# input noise of the amplifier and cmp2 at frozen bias points, for the reading-noise estimate
noise: all
	signoff sim signoff/sweeps/noise.toml noise_resamp
	signoff sim signoff/sweeps/noise.toml noise_cmp2

# each block's shortest bench at the crossed corners
CROSSED_BENCHES := bootsw cdac1 cmp1 cmp2 cdac2 resampamp

crossed: all
	mkdir -p $(BUILD)/crossed
	@status=0; for bench in $(CROSSED_BENCHES); do \
	  signoff sim signoff/sweeps/crossed.toml $$bench > $(BUILD)/crossed/$$bench.log 2>&1 || status=1; \
	  grep -h "^row" $(BUILD)/crossed/$$bench.log || { echo "$$bench: no row printed"; status=1; }; \
	done; exit $$status

# the datasheet's results table and plots from a finished run: make datasheet RUN=<checkout of the run>
RUN ?= .

datasheet:
	@python3 -c "import numpy, matplotlib" 2>/dev/null || python3 -m pip install --quiet --no-input numpy matplotlib
	python3 doc/datasheet_table.py $(RUN)
	python3 doc/plots.py all $(RUN)

pytest:
	python3 -m pytest -q tests

# the configurations one after another, each on every core
test: all flow pytest
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(CORES) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
