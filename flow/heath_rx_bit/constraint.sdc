# heath_rx_bit on ASAP7: times in ps, loads in fF.
current_design heath_rx_bit

create_clock -name core -period 2000 [get_ports clk_i]
create_clock -name rx -period 1000 [get_ports wr_clk_i]

# the FIFO crosses from the word clock to the core by Gray pointers through two-flop synchronisers
set_clock_groups -asynchronous -group [get_clocks core] -group [get_clocks rx]

set_clock_uncertainty 20 [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# port budgets inside the byte: 30% of the core period on each side of the block
set_input_delay 600 -clock core [get_ports {rst_ni clear_i start_i pairs_i* words_i*}]
set_output_delay 600 -clock core [get_ports {seen_o done_o overflow_o underflow_o word_valid_o word_o* errors_o* compared_o* slip_o* pass_o}]
set_input_delay 200 -clock rx [get_ports wr_data_i*]
# the seed is tied off in the byte
set_false_path -from [get_ports seed_i*]

set_load 1 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
