miclockin model front end: TIA output at each code, transimpedance, closed-loop poles, VMID and the comparator filter

.include $ROOT/design/bias.spice
.include $ROOT/design/tia.spice
.include $ROOT/design/dac.spice
.include $ROOT/design/dac_array.spice
.include $ROOT/design/comparator.spice
.include $ROOT/design/mixer.spice
.include $ROOT/design/buffer.spice

.param lsb=0.5u
.param code=0
.param ipd=0

* supplies and bias
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
.include $ROOT/benches/bias_mirror.inc
XMIRROR ibias vddb vddb bias_mirror
XBIAS vdd 0 ibias hold idref vg vmid vref vrefh bias
* references tracking, since a held node has no DC path for the operating point
VHOLD hold 0 0

* code bits from the bench
BD0 d0 0 v = {vdd}*floor({code} - 2*floor({code}/2) + 0.5)
BD1 d1 0 v = {vdd}*floor(floor({code}/2) - 2*floor({code}/4) + 0.5)
BD2 d2 0 v = {vdd}*floor(floor({code}/4) - 2*floor({code}/8) + 0.5)
BD3 d3 0 v = {vdd}*floor(floor({code}/8) - 2*floor({code}/16) + 0.5)
XDAC vdd 0 d0 d1 d2 d3 iin vref idref vg dac

* photodiode
CPD iin 0 10p
IPD iin 0 dc {ipd} ac 0

* TIA and its loads: both mixers held on into their followers, the idle comparator behind its filter
XTIA vdd 0 iin vrefh out out ibias tia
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

* comparator filter alone, driven from a source at VMID's level
VFILT fin 0 dc {vdd/2} ac 0
XFR1 fin ff1 0 rppd w=0.5u l=1946u
XFC1 ff1 0 cap_cmim w=55u l=55u
XFR2 ff1 ff2 0 rppd w=0.5u l=1946u
XFC2 ff2 0 cap_cmim w=55u l=55u
XCMPF vdd 0 ff2 vmid clks cmpf_out comparator

.control
set num_threads=1

* transimpedance at code 10, half an LSB each side of balance
* Each op starts a new plot, so figures carry over as strings.
alterparam code = 10
alterparam ipd = 4.75u
reset
op
let tout_low = v(out)
set tout_low = "$&tout_low"
alterparam ipd = 5.25u
reset
op
let rf = (v(out) - $tout_low)/0.5u
echo "rf = $&rf"
set rf = "$&rf"
let vmid = v(vmid)
echo "vmid = $&vmid"

* each code at its own balance, referred back to no photodiode current
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  let balance = $k*0.5e-6
  set balance = "$&balance"
  alterparam ipd = $balance
  reset
  op
  let tout_code = v(out) - $rf*$balance
  echo "tout_code$k = $&tout_code"
end

* closed-loop poles at code 10 and balance: -90 degrees at the natural frequency, damping from the -3 dB point
alterparam code = 10
alterparam ipd = 5u
reset
alter IPD ac = 1
ac dec 200 10k 100meg
let zt = abs(v(out))
let zph = 180/pi*cph(v(out))
meas ac zt0 find zt at=10e3
let zt3 = zt0/sqrt(2)
meas ac f3db when zt=zt3 fall=1
meas ac fn when zph=-90 fall=1
let ratio = f3db/fn
let tia_zeta = sqrt(2 - (1 - ratio^2)^2)/(2*ratio)
let tia_fn = fn
echo "tia_fn = $&tia_fn"
echo "tia_zeta = $&tia_zeta"

* comparator filter: two equal sections are at -90 degrees where w R C = 1
alter IPD ac = 0
alter VFILT ac = 1
ac dec 200 100 10meg
let fph = 180/pi*cph(v(ff2))
meas ac ffilter when fph=-90 fall=1
let filter_rc = 1/(2*pi*ffilter)
echo "filter_rc = $&filter_rc"
.endc
.end
