# trim_search constraints

current_design trim_search

# Clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# Latch decision
# The latch fires on the rising edge and DOUT is settled 50 ns later. It is then held
# until the next rising edge, and the registers read it on the falling edge.
set_input_delay -clock clk -max 50 [get_ports dout]
set_input_delay -clock clk -min 0 [get_ports dout]

# Threshold
# THR comes from the chip's own registers and is static while the search runs.
set_input_delay -clock clk -max 200 [get_ports {thr[*]}]
set_input_delay -clock clk -min 0 [get_ports {thr[*]}]

# Power-down
# PD is asynchronous to CLK and only resets the two-flop synchroniser, so its hold and
# removal checks are dropped. Its path into both stages is still bounded, at 20 ns, far
# inside the half period.
set_input_delay -clock clk 0 [get_ports pd]
set_max_delay 20 -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# Trim DAC and status
# The code changes on the falling edge and the DAC needs the 400 ns up to the next
# rising edge to settle, so the logic gets the first 100 ns after the falling edge.
set_output_delay -clock clk -max 400 [get_ports {trim[*] search ready}]
set_output_delay -clock clk -min 0 [get_ports {trim[*] search ready}]
