# tafxc_sync timing
current_design tafxc_sync

# clock at twice the highest LO
set clk_period 0.4545
create_clock -name clkp -period $clk_period [get_ports clk]

# The output feeds the transistor stage that captures on the next rising edge
# of the same clock, so the path has one period less that stage's setup. The
# setup is the block testbench's figure at slow_cold, the longer of the two
# slow corners.
set latch_setup 0.057
set latch_hold 0.020
set_output_delay -max $latch_setup -clock clkp [get_ports held]
set_output_delay -min [expr {-$latch_hold}] -clock clkp [get_ports held]
set_load 0.008 [get_ports held]

# The reset release is asynchronous by design, and this flip-flop resolves it.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# derate both Liberty corners by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
