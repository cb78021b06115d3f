SOURCES := clock_gate.sv tap_select.sv tdc_decode.sv loop_tables.sv loop_filter.sv lock_detect.sv loop_core.sv
TOP := loop_core
BUILD := ../build/rtl

.PHONY: all lint test timing clean

all: lint test

# LINT
lint: $(SOURCES)
	verilator --lint-only -Wall -Wno-PINCONNECTEMPTY --top-module $(TOP) $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s $(TOP) -o $(BUILD)/$(TOP).vvp $(SOURCES)
	yosys -q -p "read_slang $(SOURCES); hierarchy -check -top $(TOP); proc; check -assert"

# UNIT BENCHES
test: $(SOURCES)
	cd .. && python3 -m pytest tests/test_rtl_*.py

# TIMING ESTIMATE: Yosys to sky130_fd_sc_hd at ss_100C_1v60, OpenSTA with a 5 % derate (about
# 4 CPU-minutes); fails on negative slack or a missing report
timing: $(SOURCES) timing.sh
	./timing.sh

clean:
	rm -rf $(BUILD)
