"""Verilog source lists of the logic and the model, in compile order, as the Makefile has them."""

LOGIC = ("rtl/abecol_clock_gate.sv", "rtl/abecol_phase.sv", "rtl/abecol_hold.sv", "rtl/abecol_ctrl.sv",
         "rtl/abecol_compose.sv", "rtl/abecol_logic.sv")

MODEL = ("model/abecol_model_params.sv", "model/abecol_rows_model.sv", "model/abecol_pgen_model.sv",
         "model/abecol_write_model.sv", "model/abecol_core_model.sv", "model/abecol_mux_model.sv",
         "model/abecol_flash_model.sv", "model/abecol_model.sv", "benches/abecol_timing.sv")
