# Timing of the logic beside the array: 160 MHz, both edges in use

create_clock -name clk -period 6.25 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Inputs

# The timing controller moves pre on rising edges; the cycle bench skews it 0.5 ns either way.
set_input_delay -clock clk -max 0.6 [get_ports pre]
set_input_delay -clock clk -min -0.5 [get_ports pre]

# The host moves each request half a clock away from the edge that takes it: x and the write
# wordlines after falling edges, the write data after rising edges. start rises with x and
# falls as half-clock 2 begins. Reset ends after a rising edge, as in the benches.
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports {host_x[*] host_wwl[*] start}]
set_input_delay -clock clk -clock_fall -min 0.1 [get_ports {host_x[*] host_wwl[*] start}]
set_input_delay -clock clk -max 1.0 [get_ports {host_wd[*] host_we}]
set_input_delay -clock clk -min 0.1 [get_ports {host_wd[*] host_we}]
set_input_delay -clock clk -max 1.0 -add_delay [get_ports start]
set_input_delay -clock clk -min 0.1 -add_delay [get_ports start]
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# The flash is strobed on falling edges for columns 0 and 2 and on rising edges for columns
# 1 and 3, and has its code settled 1.5 ns after the strobe edge at most: the cycle bench at slow
# has the last code valid 1.4 ns after its strobe.
set_input_delay -clock clk -clock_fall -max 1.5 [get_ports {therm[*]}]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports {therm[*]}]
set_input_delay -clock clk -max 1.5 -add_delay [get_ports {therm[*]}]
set_input_delay -clock clk -min 0.2 -add_delay [get_ports {therm[*]}]

# Columns 0 and 2 are taken only by the hold registers, as half-clocks 6 and 12 begin. The
# composing registers count columns 1 and 3 a full clock after their strobe, so a code
# strobed on a falling edge never reaches them straight from therm, and a code strobed on a
# rising edge (half-clocks 8 and 14) never moves at an edge where the hold registers take.
set composing [get_pins {compose.partial*/D compose.sum*/D compose.low*/D compose.active*/D \
    compose.input_bit*/D compose.dot*/D}]
set_false_path -fall_from [get_clocks clk] -through [get_ports {therm[*]}] -to $composing
set_multicycle_path -hold 1 -rise_from [get_clocks clk] -through [get_ports {therm[*]}] \
    -to [get_pins {hold.held*/D}]

# Outputs

# x and the trim are launched on falling edges and must reach the row drivers and the pulse
# generator before hold rises; the write data must settle before the wordline edge that
# follows, and the wordlines before the next falling edge.
set_output_delay -clock clk -max 0.5 [get_ports {x[*] trim[*] wd[*] we}]
set_output_delay -clock clk -min 0.0 [get_ports {x[*] trim[*] wd[*] we}]
set_output_delay -clock clk -clock_fall -max 0.5 [get_ports {wwl[*]}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {wwl[*]}]

# The host takes the product and the calibration flags on the falling edge after them.
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports {dot[*] valid cal_done cal_fail}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {dot[*] valid cal_done cal_fail}]
