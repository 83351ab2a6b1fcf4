IVERILOG ?= iverilog
VVP      ?= vvp

all: build/rtl/trim_ctrl.vvp

build/rtl/trim_ctrl.vvp: rtl/trim_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s trim_ctrl -o $@ $<

build/tests/logic/trim_ctrl_tb.vvp: rtl/trim_ctrl.sv tests/logic/trim_ctrl_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s trim_ctrl_tb -o $@ $^

# -N makes the bench's $stop on a failure an exit status of 1
check-logic: build/tests/logic/trim_ctrl_tb.vvp
	$(VVP) -N $<

test: check-logic
	python3 -m pytest -q tests

clean:
	rm -rf build/rtl build/tests

.PHONY: all check-logic test clean
