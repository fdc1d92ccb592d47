# sar_search timing for the stock flow
current_design sar_search

# Timed at 20 ns, because at the real 20 kHz every path has tens of microseconds to spare
set clk_period 20.0
set io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# Port timing
# The registers take the falling edge. The comparator decides on the rising edge
# and judges the DAC while clk is high, so cmp arrives after a rising edge and the
# code must settle before the next one. Each port path is half a period long.
set_input_delay [expr {$clk_period * $io_pct}] -clock clk [get_ports {cmp rst_n}]
set_output_delay [expr {$clk_period * $io_pct}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Derates
# The flow has no derate variable of its own for this platform, so the 5% goes
# here and every stage and both corners read it with the SDC.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
