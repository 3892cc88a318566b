# ------------------------------------------------------------------------------
# constraint.sdc  timing of nanta_ctrl against the macro and host
# ------------------------------------------------------------------------------

set clk_period 10.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port groups
# ------------------------------------------------------------------------------

set macro_outputs [get_ports {SL[*] SLB[*] WD[*] WDB[*] WSEL[*] RF1 RF2 RF3 TRIM[*] TMR TMM}]
set macro_inputs  [get_ports {FLAG[*]}]
set host_outputs  [get_ports {ready hit_valid hits[*] any_hit hit_index[*]}]
set host_inputs   [get_ports {rst_n search key[*] mask[*] dhr[*] trim_load trim_code[*]
                              write write_addr[*] write_data[*] write_care[*]}]

# ------------------------------------------------------------------------------
# Macro side
# ------------------------------------------------------------------------------

# Every pin to the macro must be settled 1.5 ns after the edge at the clk port,
# so the insertion delay of the clock tree is spent from this budget
set_output_delay -max [expr {$clk_period - 1.5}] -clock clk $macro_outputs
set_output_delay -min 0.0                       -clock clk $macro_outputs

# FLAG is valid by 7.0 ns after the edge, IG at 2.0 ns plus the 5 ns search
# time, and can start to move when CP rises at 5.30 ns
set_input_delay  -max 7.0                       -clock clk $macro_inputs
set_input_delay  -min 5.30                      -clock clk $macro_inputs

# ------------------------------------------------------------------------------
# Host side
# ------------------------------------------------------------------------------

set_input_delay  [expr {$clk_period / 2}]       -clock clk $host_inputs
set_output_delay [expr {$clk_period / 2}]       -clock clk $host_outputs

# ------------------------------------------------------------------------------
# Loads and transitions
# ------------------------------------------------------------------------------

set_load             0.020 $macro_outputs
set_load             0.010 $host_outputs
set_input_transition 0.150 [all_inputs]
