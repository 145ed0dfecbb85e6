# Cinsar build and test targets

PYTHON ?= python3
IVERILOG ?= iverilog

RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_BUILD := build/rtl

.PHONY: rtl rtl-test

# Logic for d_cosim
rtl: $(RTL_BUILD)/cinsar_logic.vvp

$(RTL_BUILD)/cinsar_logic.vvp: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s cinsar_logic -o $@ $(RTL_SOURCES)

# Logic testbench and co-simulation bit order
rtl-test: rtl
	$(PYTHON) -m pytest -q tests/test_logic_*.py
