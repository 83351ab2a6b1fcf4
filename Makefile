IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON_EXE ?= python3

all: build/rtl/trim_ctrl.vvp build/layout/ldo_core.gds

build/rtl/trim_ctrl.vvp: rtl/trim_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s trim_ctrl -o $@ $<

build/tests/logic/trim_ctrl_tb.vvp: rtl/trim_ctrl.sv tests/logic/trim_ctrl_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s trim_ctrl_tb -o $@ $^

# -N makes the bench's $stop on a failure an exit status of 1
check-logic: build/tests/logic/trim_ctrl_tb.vvp
	$(VVP) -N $<

# drawn core
build/layout/ldo_core.gds: layout/ldo_core.py
	mkdir -p $(@D)
	$(PYTHON_EXE) layout/ldo_core.py $@

layout: build/layout/ldo_core.gds

layout-rules: build/layout/ldo_core.gds
	$(PYTHON_EXE) layout/rule_check.py $<

# the picture is committed; remake it after a change to the drawing
layout-picture: build/layout/ldo_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/layout.png

test: check-logic layout-rules
	python3 -m pytest -q tests

# shortest benches at the crossings of the ranges, outside CI; results are recorded in Crossings of the ranges
CROSSING_CORNERS = ff_low_supply,ss_high_supply,ss_fast_passives,ff_slow_passives
CROSSING_BENCHES = dc trim_dac startup loop

crossings: all
	mkdir -p build
	signoff sim crossings/ldo_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--at temp=-20,85 --samples 0 --out build/crossings > build/crossings.log 2>&1; \
		status=$$?; cat build/crossings.log; exit $$status

# records too long for the sign-off run; results are recorded in Offset trim
null-sweep: all
	signoff sim records/ldo_records.toml null_sweep --corner tt,ss_cold,ff_hot --out build/records/null_sweep

latch-offset: all
	signoff sim records/ldo_records.toml latch_offset --corner tt,ss_cold,ff_hot --out build/records/latch_offset

search-capacitance: all
	signoff sim records/ldo_records.toml search_capacitance --out build/records/search_capacitance

release-signs: all
	signoff sim records/ldo_records.toml release_signs --corner tt,ss_cold,ff_hot --out build/records/release_signs

reference-direct: all
	signoff sim records/ldo_records.toml reference_direct --corner tt,ss_cold,ff_hot --samples 0 --out build/records/reference_direct

# the model's offset and trim search over 10,000 seeded samples at each corner; results are recorded in Model of offset, trim residue and noise
trim-yield: all
	signoff sim signoff/ldo.toml model --corner tt,ss_cold,ff_hot --out build/records/trim_yield

# the kit's OpenROAD flow on the trim logic, then the logic benches on its routed netlist;
# results are recorded in Trim logic flow
FLOW_WORK = build/flow
FLOW_RESULTS = $(FLOW_WORK)/orfs/results/ihp-sg13g2/trim_ctrl/base

flow:
	SIGNOFF_DIR=$(FLOW_WORK) python3 flow/trim_flow.py

flow-sim: flow
	python3 tests/logic/run_logic.py --out $(FLOW_WORK)/sim --netlist $(FLOW_RESULTS)/6_final.v \
		$(FLOW_HOME)/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v

.PHONY: flow flow-sim

# tables and plots of the datasheet from the last whole runs of both configurations
datasheet:
	python3 doc/datasheet.py --run build/signoff/ldo --core-run build/signoff/ldo_core --out doc

# core-seconds of each bench in the last whole run of signoff/ldo.toml, for the README
run-time:
	python3 doc/run_time.py build/signoff/ldo_core build/signoff/ldo

.PHONY: datasheet run-time

# seeded transistor samples beside the model's prediction for the same draw; results are recorded in Model of offset, trim residue and noise
model-sample: all
	signoff sim model/sample.toml model_sample --corner tt,ss_cold,ff_hot --out build/records/model_sample

clean:
	rm -rf build/rtl build/tests build/layout build/flow

.PHONY: all check-logic layout layout-rules layout-picture crossings null-sweep latch-offset search-capacitance release-signs reference-direct trim-yield model-sample test clean
