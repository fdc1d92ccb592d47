# channel_logic timing for the stock flow
current_design channel_logic

# Both clocks timed at 20 ns, far shorter than their real periods
# The search's strobes come at 20 kHz and the master clock at 600 kHz (four times the
# 150 kHz excitation), so at their real periods every path has microseconds to spare and
# the flow would optimise nothing. At 20 ns both stay comparable with the search's earlier runs.
set clk_period 20.0
set io_pct 0.2

create_clock -name clks -period $clk_period [get_ports clks]
create_clock -name clk -period $clk_period [get_ports clk]

# The two clocks come from separate sources and have no phase relation
set_clock_groups -asynchronous -group {clks} -group {clk}

# Search ports
# The search's registers take the falling edge. The comparator decides on the rising edge
# and judges the DAC while clks is high, so cmp arrives after a rising edge and the
# code must settle before the next one. Each port path is half a period long.
set_input_delay [expr {$clk_period * $io_pct}] -clock clks [get_ports {cmp rst_n}]
set_output_delay [expr {$clk_period * $io_pct}] -clock clks [get_ports {code[*] done}]

# Sequencer ports
# rst_n clears both sides, so its release is timed against each clock.
set_input_delay [expr {$clk_period * $io_pct}] -clock clk [get_ports start]
set_input_delay [expr {$clk_period * $io_pct}] -clock clk -add_delay [get_ports rst_n]
set_output_delay [expr {$clk_period * $io_pct}] -clock clk [get_ports {clki clkq reading restart hold}]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Derates
# The flow has no derate variable of its own for this platform, so the 5% goes
# here and every stage and both corners read it with the SDC.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
