# OpenSTA: the SDF for the logic's gate-level run, then its power from the run's VCD
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design abecol_logic

create_clock -name clk -period 6.25 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]

# pins of the IP and the host's inputs, each a few gates and a short wire
set_load 0.010 [all_outputs]

if {$::env(STEP) eq "sdf"} {
    write_sdf -include_typ -no_timestamp -no_version abecol_logic.sdf
} else {
    read_vcd -scope power_logic/dut $::env(VCD)
    report_power -digits 6
}
