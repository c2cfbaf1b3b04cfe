# lrc_calctrl timing constraints
current_design lrc_calctrl

# clock: 25 MHz, with room above the oscillator's 10 MHz
set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]
# the oscillator's period jitter is about 0.13 ns rms
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# synchronous inputs: launched by clk-timed logic of the chip
# rst_n asserts at any time; its release is timed (recovery and removal), so the chip must release it
# in step with clk.
set sync_in [get_ports {start code_init[*] rst_n pd}]
set_input_delay -max [expr 0.3 * $clk_period] -clock clk $sync_in
set_input_delay -min 1.0 -clock clk $sync_in

# window is asynchronous to clk: false into the synchroniser's first flop, timed anywhere else
set_input_delay 0.0 -clock clk [get_ports window]
set_false_path -from [get_ports window] -to [get_cells {win_s1*}]

# pd is asynchronous too; CLK is stopped while it is high and restarts a wake time after it falls,
# so its path into the flops' asynchronous clears is false. Its path into the code register's enable
# is not synchronised in the design and stays timed above.
set_false_path -from [get_ports pd] -to [all_registers -async_pins]

# outputs: code to the capacitor switches, done to the chip
set_output_delay -max [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
