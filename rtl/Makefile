SOURCES := tdc_decode.sv loop_filter.sv loop_core.sv
TOP := loop_core
BUILD := ../build/rtl

.PHONY: all lint test clean

all: lint test

# LINT
lint: $(SOURCES)
	verilator --lint-only -Wall -Wno-PINCONNECTEMPTY --top-module $(TOP) $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s $(TOP) -o $(BUILD)/$(TOP).vvp $(SOURCES)
	yosys -q -p "read_slang $(SOURCES); hierarchy -check -top $(TOP); proc; check -assert"

# UNIT BENCHES
test: $(SOURCES)
	cd .. && python3 -m pytest tests/test_rtl_decode.py tests/test_rtl_filter.py tests/test_rtl_core.py

clean:
	rm -rf $(BUILD)
