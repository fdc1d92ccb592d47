* miclockin logic for the channel deck: master clock, co-simulated search and clock sequencer, kit buffers and the strobe-edge comb

* skew of CLKQ against CLKI, for skew studies
.param qskew=0

* master clock at four times the excitation, rising at whole quarter periods from time zero
* A digital oscillator adds no time points of its own, since the search took as many as with no
* clock. A pulse source into a bridge adds four breakpoints a tick and took 42% more time points
* in a short run of the channel.
VMASTER master_control 0 0
AMASTER master_control dclk master
.model master d_osc cntl_array=[0 1] freq_array=[{4*fexc} {4*fexc}] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12

* logic, co-simulated
* d_cosim takes the first node of each vector as its most significant bit. The sequencer counts
* cycles from the release of rst, so release it within the first tick after a cycle boundary, and
* raise start half a tick before the boundary where a pre-roll or a lead-in is to begin.
ABIN [start cmp rst clks] [dstart dcmp drst dstrobe] inbridge
.model inbridge adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
ALOGIC [dstart dcmp drst dstrobe dclk] [drestart dhold dreading dclkq dclki ddone dc3 dc2 dc1 dc0] logic
.model logic d_cosim simulation="$ROOT/build/logic/channel_cosim.so"

* demodulation clock paths, equal but for qskew
* XSPICE refuses a delay of zero, so both paths carry 1 ps and Q carries qskew on top.
ADELAYI dclki dclki_path clock_path
ADELAYQ dclkq dclkq_path skewed_path
.model clock_path d_buffer rise_delay=1e-12 fall_delay=1e-12
.model skewed_path d_buffer rise_delay={1e-12 + qskew} fall_delay={1e-12 + qskew}

* bridges and kit buffers into the channel
* restart goes to the bench's LED-driver model straight from its bridge, and hold reaches the
* bias block's sample-and-hold switches through a kit buffer as the clocks do.
ABOUT [dc3 dc2 dc1 dc0 ddone dreading dclki_path dclkq_path drestart dhold]
+ [c3 c2 c1 c0 done reading ci cq restart hold_logic] outbridge
.model outbridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
XB0 d0 c0 vdd 0 sg13g2_buf_1
XB1 d1 c1 vdd 0 sg13g2_buf_1
XB2 d2 c2 vdd 0 sg13g2_buf_1
XB3 d3 c3 vdd 0 sg13g2_buf_1
XBI clki ci vdd 0 sg13g2_buf_1
XBQ clkq cq vdd 0 sg13g2_buf_1
XBH hold hold_logic vdd 0 sg13g2_buf_1
CCMP cmp 0 5f

.include $ROOT/benches/strobe_comb.inc
