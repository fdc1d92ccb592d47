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

.include $ROOT/benches/strobe_comb.inc
