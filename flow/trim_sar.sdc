# CLOCK
# trim_sar steps on the window's end, once per 25 ns trigger period at 40 MHz.
set period 25.0
create_clock -name window_end -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks window_end]
set_clock_uncertainty -hold 0.05 [get_clocks window_end]

# WINDOW'S END AFTER THE TRIGGER
# gate opening of 0.7 to 1.3 ns at tt, widened for the untrimmed corners, plus a window of 11 to 13 ns
set end_early 11.5
set end_late 14.5

# ARBITER DECISION
# early settles within 1 ns of ref, which rises 1.000 ns after the trigger, and holds until the next ref.
set early_settled 2.0
set early_moves 1.0
set_input_delay -clock window_end -max [expr {$period + $early_settled - $end_early}] [get_ports early]
set_input_delay -clock window_end -min [expr {$period + $early_moves - $end_late}] [get_ports early]

# TRIM CODE
# code and half must reach the delay line's buffers 4 ns before the next trigger, because a leg that switches
# kicks ibias and the mirror has to settle before the opening. cal_done goes to the chip on the same budget.
set next_trigger [expr {$period - $end_late}]
set mirror_settle 4.0
set buffer_delay 0.5
set code_outputs [get_ports {code[*] half done}]
set_output_delay -clock window_end -max [expr {$period - ($next_trigger - $mirror_settle - $buffer_delay)}] $code_outputs
set_output_delay -clock window_end -min 0.0 $code_outputs

# ASYNCHRONOUS INPUTS
# rst_n and cal change at any time against the window. cal reaches only its sampling register, and rst_n's release
# reaches every register, so both paths are bounded to keep that span short, and they have no hold or removal check.
# The input delay of zero only gives the bound its start.
set async_inputs [get_ports {rst_n cal}]
set_input_delay -clock window_end 0.0 $async_inputs
set_max_delay 3.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports early]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $async_inputs
set_load 0.005 $code_outputs ;# buf_2 input and about 20 um of wire

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
