# Sequencer constraints

current_design sequencer

# Time cnt_clk at 13 ns, div/4 of 9.8 GHz, which lies above the highest band at the fast corner.
create_clock -name clk_reg -period 16.0 [get_ports clk_reg]
create_clock -name cnt_clk -period 13.0 [get_ports cnt_clk]

# The two clocks come from different sources and never share a path but through the synchronisers.
set_clock_groups -asynchronous -group [get_clocks clk_reg] -group [get_clocks cnt_clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set flag_inputs [get_ports {rf_good fll_busy drift_lo drift_hi}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
set_input_delay 3.2 -clock clk_reg $register_inputs
set_input_delay 3.2 -clock clk_reg $flag_inputs
set_input_delay 3.2 -clock clk_reg [get_ports rst_n]
set_output_delay 3.2 -clock clk_reg [all_outputs]

# The analog flags and the Gray count are sampled by two-flop synchronisers, so their first stage has no
# timing to meet. The reset is asserted asynchronously and released through its own synchronisers.
set_false_path -to [get_pins {sync_count.meta*/D sync_status.meta*/D watchdog.beat_meta*/D}]
set_false_path -from [get_ports rst_n]
