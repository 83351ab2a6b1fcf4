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

# shortest benches at the crossings of the ranges, outside CI; results go to doc/crossings.rst
CROSSING_CORNERS = ff_low_supply,ss_high_supply,ss_fast_passives,ff_slow_passives
CROSSING_BENCHES = dc trim_dac startup loop

crossings: all
	mkdir -p build
	signoff sim crossings/ldo_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--at temp=-20,85 --samples 0 --out build/crossings > build/crossings.log 2>&1; \
		status=$$?; cat build/crossings.log; exit $$status

# records too long for the sign-off run; results go to doc/trim.rst
null-sweep: all
	signoff sim records/ldo_records.toml null_sweep --corner tt,ss_cold,ff_hot --out build/records/null_sweep

latch-offset: all
	signoff sim records/ldo_records.toml latch_offset --corner tt,ss_cold,ff_hot --out build/records/latch_offset

clean:
	rm -rf build/rtl build/tests build/layout

.PHONY: all check-logic layout layout-rules layout-picture crossings null-sweep latch-offset test clean
