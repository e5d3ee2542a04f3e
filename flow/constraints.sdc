current_design sorqclk_logic

# CLOCKS
# clk is the chip's 120 MHz clock; fb is the 240 MHz feedback clock from the TSPC divider.
create_clock -name clk -period 8.333 [get_ports clk]
create_clock -name fb  -period 4.167 [get_ports fb]
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# PORT ENVIRONMENT
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports {clk fb}]]
set_load 0.010 [all_outputs]

# APB AND ANALOG CONTROLS
# The bus and the analog controls are in the clk domain. Their budgets count from the mean clock
# arrival at this block's registers, so a third of the period is left outside on either side.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set clk_outputs [delete_from_list [all_outputs] [get_ports mon_clk]]
set_input_delay  {*}$outside -max 2.8 $apb_inputs
set_input_delay  {*}$outside -min 0.0 $apb_inputs
set_output_delay {*}$outside -max 2.8 $clk_outputs
set_output_delay {*}$outside -min 0.0 $clk_outputs

# MONITOR CLOCK
# mon_clk is clk through the kit's clock gate and clocks the vctrl monitor, so it is a clock, not data.
create_generated_clock -name mon_clk -source [get_ports clk] -combinational [get_ports mon_clk]

# ASYNCHRONOUS INPUTS
# The comparator flags and the reset enter through two-flop synchronisers. Keep a bound on the
# wire to the first flop and drop the hold check, which has no meaning for them.
set async_inputs [get_ports {rst_n wide vctrl_high vctrl_low duty_i duty_q}]
set_input_delay  -clock clk 0.0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# CLOCK-DOMAIN CROSSINGS
# clk and fb are asynchronous. Every crossing goes through a two-flop synchroniser (the count
# enable, the fb-domain reset release and the activity toggle) or is held still while it is used
# (the count, read three clk cycles after its enable falls, and its clear, released while counting is
# stopped). Each keeps a bound of one period of the clock that captures it, and no hold check.
set_max_delay 4.167 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb]
set_max_delay 8.333 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]
