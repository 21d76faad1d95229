rtl/pll_shape.sv
rtl/pll_gray_counter.sv
rtl/pll_gray_sync.sv
rtl/pll_edges.sv
rtl/pll_window.sv
rtl/pll_lock.sv
rtl/pll_trim.sv
rtl/pll_pick.sv
rtl/pll_tables.sv
rtl/pll_ratio.sv
rtl/pll_scale.sv
rtl/pll_word.sv
rtl/pll_regs.sv
rtl/pll_sequencer.sv
rtl/pll_ctrl.sv
