* miclockin search logic for the channel and search benches: co-simulated sar_search, its bridges and the strobe-edge comb

* search logic, co-simulated, with kit buffers into the DAC
ABIN [cmp rst clks] [dcmp drst dclk] inbridge
.model inbridge adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
ALOGIC [dcmp drst dclk] [ddone dc3 dc2 dc1 dc0] logic
.model logic d_cosim simulation="$ROOT/build/logic/sar_cosim.so"
ABOUT [dc3 dc2 dc1 dc0 ddone] [c3 c2 c1 c0 done] outbridge
.model outbridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
XB0 d0 c0 vdd 0 sg13g2_buf_1
XB1 d1 c1 vdd 0 sg13g2_buf_1
XB2 d2 c2 vdd 0 sg13g2_buf_1
XB3 d3 c3 vdd 0 sg13g2_buf_1
CCMP cmp 0 5f

* step comb through the ten edges of one search
* Breakpoints every 0.2 ns for 10 ns hold the step small while the comparator's clock buffer
* switches. With free steps, about one mismatch sample in forty stopped there on a too small timestep.
.subckt strobe_comb first=30u period=50u width=1u
Vr1 r1 0 pulse 0 1m {first + 0*period - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vf1 f1 0 pulse 0 1m {first + 0*period + width - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vr2 r2 0 pulse 0 1m {first + 1*period - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vf2 f2 0 pulse 0 1m {first + 1*period + width - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vr3 r3 0 pulse 0 1m {first + 2*period - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vf3 f3 0 pulse 0 1m {first + 2*period + width - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vr4 r4 0 pulse 0 1m {first + 3*period - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vf4 f4 0 pulse 0 1m {first + 3*period + width - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vr5 r5 0 pulse 0 1m {first + 4*period - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
Vf5 f5 0 pulse 0 1m {first + 4*period + width - 0.5n} 0.2n 0.2n 0.05n 0.5n 21
.ends strobe_comb
