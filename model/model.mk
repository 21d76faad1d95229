MODEL_BUILD ?= build/model
MODEL_SOURCES := $(shell cat model/model.f)
MODEL_TOP_SOURCES := $(MODEL_SOURCES) $(shell cat rtl/pll_ctrl.f) model/dawrim_model.sv

# Behavioural blocks use blocking assignments and run-time delays on purpose, and
# their observation nets are read hierarchically by the testbenches.
MODEL_VERILATOR_FLAGS := --binary --timing --assert -j 1 -Wall -Wno-DECLFILENAME -Wno-BLKSEQ \
	-Wno-UNUSED -Wno-ZERODLY -Wno-SYNCASYNCNET

.PHONY: model model-lint model-sweep model-logic model-assert

model: $(MODEL_BUILD)/loop_tb/loop_tb

model-sweep: $(MODEL_BUILD)/sweep_tb/sweep_tb

model-logic: $(MODEL_BUILD)/dawrim_model_tb/dawrim_model_tb

model-assert: $(MODEL_BUILD)/assert_tb/assert_tb

$(MODEL_BUILD)/loop_tb/loop_tb: $(MODEL_SOURCES) model/loop_tb.sv
	$(call model_build,loop_tb,$^)

$(MODEL_BUILD)/sweep_tb/sweep_tb: $(MODEL_TOP_SOURCES) model/sweep_tb.sv
	$(call model_build,sweep_tb,$^)

$(MODEL_BUILD)/dawrim_model_tb/dawrim_model_tb: $(MODEL_TOP_SOURCES) tb/dawrim_model_tb.sv
	$(call model_build,dawrim_model_tb,$^)

# built unoptimised, since the unit tests build it and it runs for milliseconds
$(MODEL_BUILD)/assert_tb/assert_tb: MODEL_VERILATOR_FLAGS += -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"
$(MODEL_BUILD)/assert_tb/assert_tb: model/dawrim_params.sv rtl/ebrm.sv model/assert_tb.sv
	$(call model_build,assert_tb,$^)

define model_build
	mkdir -p $(MODEL_BUILD)
	verilator $(MODEL_VERILATOR_FLAGS) --top-module $(1) -Mdir $(MODEL_BUILD)/$(1) -o $(1) \
		$(2) > $(MODEL_BUILD)/$(1).log 2>&1 || (tail -40 $(MODEL_BUILD)/$(1).log; exit 1)
endef

model-lint:
	verilator --lint-only --timing --assert -Wall -Wno-DECLFILENAME -Wno-BLKSEQ -Wno-UNUSED \
		-Wno-ZERODLY -Wno-SYNCASYNCNET --top-module dawrim_model $(MODEL_TOP_SOURCES)
