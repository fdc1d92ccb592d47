miclockin model follower: gain and offset of an output follower about VMID, with its 10 pF load

.include $ROOT/design/bias.spice
.include $ROOT/design/buffer.spice

* supplies and bias
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
.include $ROOT/benches/bias_mirror.inc
XMIRROR ibias vddb vddb bias_mirror
XBIAS vdd 0 ibias hold idref vg vmid vref vrefh bias
* references tracking, since a held node has no DC path for the operating point
VHOLD hold 0 0

* followers from a source at VMID plus a step either side, I measured
.param step=0
BIN fin 0 v = v(vmid) + {step}
XBUF vdd 0 fin out out fin outq outq ibias buffer
CL out 0 10p
CLQ outq 0 10p

.control
set num_threads=1
op
let vmid = v(vmid)
let follower_offset = v(out) - v(vmid)
echo "follower_offset = $&follower_offset"
alterparam step = -0.05
reset
op
let low = v(out)
set low = "$&low"
alterparam step = 0.05
reset
op
let follower_gain = (v(out) - $low)/0.1
echo "follower_gain = $&follower_gain"
.endc
.end
