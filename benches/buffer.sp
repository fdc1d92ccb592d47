miclockin buffer: loop gain of the I output follower with its filter source and 10 pF load

.include $ROOT/design/bias.spice
.include $ROOT/design/mixer.spice
.include $ROOT/design/buffer.spice

* supplies and bias
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
.include $ROOT/benches/bias_mirror.inc
XMIRROR ibias vddb vddb bias_mirror
XBIAS vdd 0 ibias hold idref vg vmid vref vrefh bias
* references tracking, since a held node has no DC path for the operating point
VHOLD hold 0 0

* filter sources: both mixers, held on
VSIG sig 0 {vdd/2 + 0.025}
VCLK clks 0 {vdd}
RCLK clks clk 100
XMIX vdd 0 sig clk clk filt filtq mixer

* followers, the I loop broken at its feedback input and the Q loop closed
XBUF vdd 0 filt fb out filtq outq outq ibias buffer
VZ fb out dc 0 ac 0
IZ 0 fb dc 0 ac 0
CL out 0 10p
CLQ outq 0 10p

.control
set num_threads=1
op
let offset_mv = 1000*(v(out) - v(filt))
echo "offset_mv = $&offset_mv"

* voltage injection
alter VZ ac = 1
alter IZ ac = 0
ac dec 40 1k 1g
let tv = -v(out)/v(fb)

* current injection
alter VZ ac = 0
alter IZ ac = 1
ac dec 40 1k 1g
let ti = i(vz)/(1 - i(vz))

* loop gain by double injection
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac fu when tmag=1 fall=1
meas ac tphu find tph when tmag=1 fall=1
meas ac t0 find tmag at=1e3
let pm = 180 + tphu
let fu_mhz = fu/1e6
let gain_db = 20*log10(t0)
echo "phase_margin_deg = $&pm"
echo "unity_gain_mhz = $&fu_mhz"
echo "loop_gain_db = $&gain_db"
.endc
.end
