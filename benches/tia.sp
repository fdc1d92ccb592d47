miclockin tia: closed-loop bandwidth and loop gain with the photodiode, the DAC at full code and the real loads

.include $ROOT/design/bias.spice
.include $ROOT/design/tia.spice
.include $ROOT/design/dac.spice
.include $ROOT/design/dac_array.spice
.include $ROOT/design/comparator.spice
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

* DAC at full code through tie cells
XTIE d1 vdd 0 sg13g2_tiehi
XDAC vdd 0 d1 d1 d1 d1 iin vref idref vg dac

* photodiode: 10 pF with DC current matching full code
CPD iin 0 10p
IPD iin 0 dc 7.5u ac 0

* TIA, loop broken between its output and its feedback network
XTIA vdd 0 iin vrefh out fb ibias tia
VZ fb out dc 0 ac 0
IZ 0 fb dc 0 ac 0

* loads: both mixers held on into their followers, and the idle comparator behind its filter
VCLK clkh 0 {vdd}
RCLK clkh clk 100
XMIX vdd 0 out clk clk filti filtq mixer
XBUF vdd 0 filti outi outi filtq outq outq ibias buffer
CLI outi 0 10p
CLQ outq 0 10p
XRC1 out cmpf 0 rppd w=0.5u l=1946u
XCC1 cmpf 0 cap_cmim w=55u l=55u
XRC2 cmpf cmpin 0 rppd w=0.5u l=1946u
XCC2 cmpin 0 cap_cmim w=55u l=55u
VCLKS clksl 0 0
RCLKS clksl clks 100
XCMP vdd 0 cmpin vmid clks cmp comparator

.control
set num_threads=1
op
let vout_op = 1000*(v(out) - v(vref))
echo "output_offset_mv = $&vout_op"

* closed-loop transimpedance
alter IPD ac = 1
ac dec 40 1k 1g
let zt = abs(v(out))
meas ac zt0 find zt at=1e3
let zt3 = zt0/sqrt(2)
meas ac f3db when zt=zt3 fall=1
let bandwidth_mhz = f3db/1e6
let zt_kohm = zt0/1e3
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata tia_ac.txt zt
echo "transimpedance_kohm = $&zt_kohm"
echo "bandwidth_mhz = $&bandwidth_mhz"

* loop gain by double injection
alter IPD ac = 0
alter VZ ac = 1
ac dec 40 1k 1g
let tv = -v(out)/v(fb)
alter VZ ac = 0
alter IZ ac = 1
ac dec 40 1k 1g
let ti = i(vz)/(1 - i(vz))
let t = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac fu when tmag=1 fall=1
meas ac tphu find tph when tmag=1 fall=1
let phase_margin_deg = 180 + tphu
let crossover_mhz = fu/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_mhz = $&crossover_mhz"
.endc
.end
