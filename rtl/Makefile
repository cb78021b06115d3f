SOURCES := clock_gate.sv tap_select.sv tdc_decode.sv loop_tables.sv loop_filter.sv lock_detect.sv loop_core.sv
TOP := loop_core
BUILD := ../build/rtl

# The logic around the loop path, with the loop path itself
LOGIC_SOURCES := divider.sv regs.sv band_search.sv freq_loop.sv tdc_cal.sv standby.sv frequency_watch.sv seq.sv adpll_logic.sv
LOGIC_ALL := $(LOGIC_SOURCES) $(SOURCES)

.PHONY: all lint lint-logic test timing clean

all: lint test

# LINT
lint: lint-logic $(SOURCES)
	verilator --lint-only -Wall -Wno-PINCONNECTEMPTY --top-module $(TOP) $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s $(TOP) -o $(BUILD)/$(TOP).vvp $(SOURCES)
	yosys -q -p "read_slang $(SOURCES); hierarchy -check -top $(TOP); proc; check -assert"

lint-logic: $(LOGIC_ALL)
	verilator --lint-only -Wall -Wno-PINCONNECTEMPTY -Wno-DECLFILENAME --top-module adpll_logic $(LOGIC_ALL)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s adpll_logic -o $(BUILD)/adpll_logic.vvp $(LOGIC_ALL)
	yosys -q -p "read_slang $(LOGIC_ALL); hierarchy -check -top adpll_logic; proc; check -assert"

# UNIT BENCHES
test: $(SOURCES)
	cd .. && python3 -m pytest tests/test_rtl_*.py

# TIMING ESTIMATE: Yosys to sky130_fd_sc_hd at ss_100C_1v60, OpenSTA with a 5 % derate (about
# 4 CPU-minutes); fails on negative slack or a missing report
timing: $(SOURCES) timing.sh
	./timing.sh

clean:
	rm -rf $(BUILD)
