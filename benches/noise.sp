miclockin noise: input-referred current noise of the channel with the mixers held on and the DAC at full code

.include $ROOT/design/channel.spice
.include $ROOT/design/dac.spice

* supplies and bias
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
.include $ROOT/benches/bias_mirror.inc
XMIRROR ibias vddb vddb bias_mirror

* DAC code, full for the noise row, and the photodiode's DC that matches it
.param code=15

* photodiode: 10 pF, noiseless source at the code's balance
CPD iin 0 10p
IPD iin 0 dc {code*0.5u} ac 1

* clocks held: both mixers on, comparator idle
VCLKH clkh 0 {vdd}
RCLKI clkh clki 100
RCLKQ clkh clkq 100
VCLKL clkl 0 0
RCLKS clkl clks 100

* code bits
BD0 d0 0 v = {vdd*(code - 2*floor(code/2))}
BD1 d1 0 v = {vdd*(floor(code/2) - 2*floor(code/4))}
BD2 d2 0 v = {vdd*(floor(code/4) - 2*floor(code/8))}
BD3 d3 0 v = {vdd*(floor(code/8) - 2*floor(code/16))}

* references tracking: a held node has no DC path for the operating point, and tracking is the
* conservative case for .noise, since it lets the noise of VREF's resistors and switch reach the TIA
VHOLD hold 0 0
XDUT vdd 0 iin ibias clki clkq clks hold d0 d1 d2 d3 cmp outi outq channel
CLI outi 0 10p
CLQ outq 0 10p

.control
set num_threads=1
op
let level_mv = 1000*(v(xdut.tout) - v(xdut.vref))
echo "tia_level_mv = $&level_mv"
noise v(outi) IPD dec 10 1 1meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt inoise_spectrum
noise v(outi) IPD lin 1 100e3 100e3 1
setplot noise3
let in100k = inoise_spectrum
let input_noise_pa_rthz = in100k*1e12
echo "input_noise_pa_rthz = $&input_noise_pa_rthz"
print all > contributions.txt
.endc
.end
