SOURCES := tdc_decode.sv loop_filter.sv loop_core.sv
TOP := loop_core
BUILD := ../build/rtl

# The logic around the loop path; until loop_core.sv has the ports it needs (TABLES_READY and the
# rest), it is checked against the logic bench's stand-in.
LOGIC_SOURCES := divider.sv regs.sv band_search.sv freq_loop.sv tdc_cal.sv standby.sv seq.sv adpll_logic.sv
LOOP_PATH := $(if $(shell grep -l TABLES_READY loop_core.sv),loop_core.sv,../tests/logic/loop_core_standin.sv)
LOGIC_ALL := $(LOGIC_SOURCES) tdc_decode.sv loop_filter.sv $(LOOP_PATH)

.PHONY: all lint lint-logic test clean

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
	cd .. && python3 -m pytest tests/test_rtl_decode.py tests/test_rtl_filter.py tests/test_rtl_core.py

clean:
	rm -rf $(BUILD)
