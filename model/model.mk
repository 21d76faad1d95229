MODEL_BUILD ?= build/model
MODEL_SOURCES := model/dawrim_params.sv rtl/ebrm.sv model/pfd_model.sv model/pump_filter_model.sv \
	model/ring_model.sv model/tspc_model.sv model/cntdiv_model.sv model/dawrim_core.sv

# Behavioural blocks use blocking assignments and run-time delays on purpose, and
# their observation nets are read hierarchically by the testbenches.
MODEL_VERILATOR_FLAGS := --binary --timing --assert -j 1 -Wall -Wno-DECLFILENAME -Wno-BLKSEQ \
	-Wno-UNUSED -Wno-ZERODLY -Wno-SYNCASYNCNET

.PHONY: model model-lint

model: $(MODEL_BUILD)/loop_tb/loop_tb

$(MODEL_BUILD)/loop_tb/loop_tb: $(MODEL_SOURCES) model/loop_tb.sv
	mkdir -p $(MODEL_BUILD)
	verilator $(MODEL_VERILATOR_FLAGS) --top-module loop_tb -Mdir $(MODEL_BUILD)/loop_tb -o loop_tb \
		$(MODEL_SOURCES) model/loop_tb.sv > $(MODEL_BUILD)/loop_tb.log 2>&1 \
		|| (tail -40 $(MODEL_BUILD)/loop_tb.log; exit 1)

# the model's top needs the logic
model-lint:
	verilator --lint-only --timing --assert -Wall -Wno-DECLFILENAME -Wno-BLKSEQ -Wno-UNUSED \
		-Wno-ZERODLY -Wno-SYNCASYNCNET --top-module dawrim_model $(MODEL_SOURCES) rtl/pll_ctrl.sv \
		model/dawrim_model.sv
