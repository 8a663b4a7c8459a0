# Encoder constraints

current_design encoder

set clk_period 2.5

# Thermometer timing at the encoder's clk pin
# Setup is bounded by the directed bench at ss_cold (design review F3), which holds slice 16 at its
# clocked threshold after each full-scale sample, so its decision is the slowest the encoder sees:
# 0.474 ns. The sine_lf runs of the therm_setup and therm_hold rows at nominal matching give setup
# 0.820, 0.520 and 0.958 ns and hold 1.636, 1.899 and 1.513 ns at tt, ss_cold and ff_hot; the
# directed bench's hold is 1.898 ns. The smallest of each is taken.
set therm_setup 0.474
set therm_hold 1.513

# Clock
# clk is given the edge of the clock generator's buf_2 into the tree's root at the slow corner
# rather than the cell itself, because a driving cell would add its delay to the capture edge
# and the measured thermometer timing already counts from that pin.
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.055 [get_ports clk]

# Derate cells and nets by 5 % both ways
# A derate rather than an uncertainty, because it is the on-chip variation that sign-off asks of a
# block, and it scales with the clock tree and the paths that the layout gives.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Thermometer inputs from the SR latches
# The bench measured the transitions at the encoder's pins against encclk there, so the delays
# count from the clk port and the tree's own latency is left to the timer.
set therm_ports [get_ports {therm[*]}]
set_input_delay -clock clk -max [expr {$clk_period - $therm_setup}] $therm_ports
set_input_delay -clock clk -min $therm_hold $therm_ports

# Drive each bit as the SR latch's NAND does
# The cell's own delay comes on top of the measured arrival, which costs setup about 60 ps and
# lends hold as much, far less than its slack.
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y $therm_ports

# Code outputs to the read channel
# code feeds a register of the read channel placed beside the encoder, and a fifth of the period
# covers that wire and the register's setup.
set code_ports [get_ports {code[*]}]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $code_ports
set_output_delay -clock clk -min 0 $code_ports
set_load 0.005 $code_ports

# Asynchronous reset
# The read channel releases rst_n at any time, and a register that misses the release spoils only
# the first code, so its path is bounded to one period and its removal check is dropped.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
