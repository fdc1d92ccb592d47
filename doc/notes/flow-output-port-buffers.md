# Port buffers behind the demodulation clock flip-flops

## What happened

The first flow run on channel_logic put the platform's port buffers (sg13g2_buf_1) between the
CLKI and CLKQ flip-flops and their output ports, so the skew between the two outputs held a buffer
stage. With the buffers the arrivals at slow were 0.773 and 0.752 ns from the clk edge, CLKQ 21 ps
ahead of CLKI, because CLKI's flip-flop also drives CLKQ's D input (5.5 against 2.8 fF on Q).

## Fix

flow/config.mk gives the placement's buffer_ports `-inputs`, so the outputs keep no port buffers.
flow/skew.tcl writes the points of each path to CLKI and CLKQ, and flow/figures.py refuses a path
that has anything between the flip-flop and the port. `bash flow/run.sh` then gave CLKQ 11.2 ps
ahead of CLKI at slow and 4.8 ps at fast, with 0 route violations, 5.19 ns setup slack and 0.15 ns
hold slack. The clock tree reaches both flip-flops within 0.3 ps, and what is left comes from the
extra D load on CLKI's flip-flop (14.8 against 12.6 fF on Q at slow).
