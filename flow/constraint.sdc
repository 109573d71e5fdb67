# Search logic timing, 1 MHz, registers on the falling edge of clk
current_design vref_sar

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# 5% on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator's decision follows the rise of clk and is taken on the fall.
set_input_delay -max 50.0 -clock clk [get_ports cmp]
set_input_delay -min 1.0 -clock clk [get_ports cmp]

# Configuration from the microcontroller, held while enabled
set_input_delay -max 200.0 -clock clk [get_ports {load code_in[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {load code_in[*]}]

set_output_delay -max 200.0 -clock clk [get_ports {search ready code[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {search ready code[*]}]

# en is the asynchronous reset and is released at any time. The logic expects that, so the
# reset net is only held to a bound that keeps its skew well inside a clock phase.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
