current_design sar

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads; pd comes from the kit inverter pair of the mode pins
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports pd]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports cmp]
set_load 0.02 [all_outputs]

# cmp comes from the comparator's NAND latch, which follows strobe. It is read one period after strobe
# rises and may change 0.3 ns after a clock edge at the earliest (strobe's register, its inverter pair
# and the fastest decision); the decision is given half the period.
set_input_delay -max [expr {$clk_period / 2}] -clock clk [get_ports cmp]
set_input_delay -min 0.3 -clock clk [get_ports cmp]

# rst_n and pd may change at any time and enter through two flops each, so no path from them is timed.
# The synchronised reset's release on the search flops is timed as recovery and removal.
set_false_path -from [get_ports {rst_n pd}]

# Every output drives a kit inverter pair (inv_4 at most, 11 fF, plus its wire). The outputs must settle
# within 2 ns of the clock edge, so the integration window of 500 ns keeps its length within 0.4%.
set_output_delay -max [expr {$clk_period - 2.0}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
