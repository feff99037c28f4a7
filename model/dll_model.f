model/dll_model_pkg.sv
model/dll_model_rx.sv
model/dll_model_div4.sv
model/dll_model_bias.sv
model/dll_model_line.sv
model/dll_model_guard.sv
model/dll_model_pfd.sv
model/dll_model_cp.sv
model/dll_model_dac.sv
model/dll_model_comp.sv
model/dll_model.sv
