EBRM_BUILD ?= build/dev/ebrm
EBRM_PYTHON ?= build/venv/bin/python
EBRM_CORNER ?= tt

.PHONY: ebrm-rtl-test ebrm-bench

ebrm-rtl-test:
	mkdir -p $(EBRM_BUILD)
	iverilog -g2012 -Wall -o $(EBRM_BUILD)/ebrm_tb.vvp rtl/ebrm.sv tb/ebrm_tb.sv
	vvp -n $(EBRM_BUILD)/ebrm_tb.vvp
	verilator --lint-only -Wall rtl/ebrm.sv

ebrm-bench:
	$(EBRM_PYTHON) -m benches.ebrm --corner $(EBRM_CORNER)
