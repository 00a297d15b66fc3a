# smash_dout timing at 10 MHz
current_design smash_dout

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Stage 1 latches d1 at the falling edge (L1), and its SR latch and buffer settle within 5 ns.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports {d1[*]}]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports {d1[*]}]

# Stage 2 strobes 2.5 ns after the rising edge (L2) and drives d2 about 3 ns later.
# The early bound allows for a fast clock generator.
set_input_delay -clock clk -max 8.0 [get_ports {d2[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {d2[*]}]

# rst and the outputs belong to the logic that reads the codes, on the rising edge
set_input_delay -clock clk -max 20.0 [get_ports rst]
set_input_delay -clock clk -min 0.0 [get_ports rst]
set_output_delay -clock clk -max 20.0 [get_ports {code[*] overload}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] overload}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
