model/dawrim_params.sv
rtl/ebrm.sv
model/pfd_model.sv
model/pump_filter_model.sv
model/ring_model.sv
model/tspc_model.sv
model/cntdiv_model.sv
model/dawrim_core.sv
