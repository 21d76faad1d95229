LOGIC_RTL := $(shell cat rtl/pll_ctrl.f)
LOGIC_PYTHON ?= build/venv/bin/python

.PHONY: logic logic-lint logic-yosys logic-test logic-simulators logic-reset

logic: logic-lint logic-yosys logic-test logic-simulators

logic-lint:
	verilator --lint-only -Wall --top-module pll_ctrl $(LOGIC_RTL)

# latches are looked for before synthesis, while they still carry their names
logic-yosys:
	mkdir -p build/dev/logic
	yosys -q -p "read_slang $(LOGIC_RTL) --top pll_ctrl; hierarchy -check -top pll_ctrl; proc; \
	  check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr; \
	  synth -top pll_ctrl -flatten; tee -o build/dev/logic/yosys_stat.txt stat"

logic-test:
	$(LOGIC_PYTHON) -m pytest -q tests/test_logic.py

logic-simulators:
	$(LOGIC_PYTHON) -m benches.logic --simulators

logic-reset:
	$(LOGIC_PYTHON) -m benches.logic
