miclockin mixer: time constant of each hold-type mixer while its clock is high, and its offset when clocked

.include $ROOT/design/bias.spice
.include $ROOT/design/mixer.spice
.include $ROOT/design/buffer.spice

.param fexc=150k
.param tper={1/fexc}
.param tstep=2u
.param tclock=40u
.param tend={tclock + 24*tper}
.csparam tstep={tstep}
.csparam tclock={tclock}
.csparam tper={tper}
.csparam tend={tend}

* supplies and bias for the followers
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
.include $ROOT/benches/bias_mirror.inc
XMIRROR ibias vddb vddb bias_mirror
XBIAS vdd 0 ibias hold idref vg vmid vref vrefh bias
* references tracking, as in the search
VHOLD hold 0 0

* input: a 100 mV step about mid-supply, then held at mid-supply from the TIA's output impedance
VIN src 0 pwl 0 {vdd/2 - 0.05} {tstep} {vdd/2 - 0.05} {tstep + 5n} {vdd/2 + 0.05} {tclock - 2u} {vdd/2 + 0.05} {tclock - 2u + 5n} {vdd/2}
RIN src in 100

* clocks: held high for the step, then square at the excitation frequency, Q a quarter period later
VCI ci 0 pulse {vdd} 0 {tclock} 5n 5n {tper/2 - 5n} {tper}
VCQ cq 0 pulse {vdd} 0 {tclock + tper/4} 5n 5n {tper/2 - 5n} {tper}
RCI ci clki 100
RCQ cq clkq 100

* both mixers into their followers, as in the channel
XMIX vdd 0 in clki clkq filti filtq mixer
XBUF vdd 0 filti outi outi filtq outq outq ibias buffer
CLI outi 0 10p
CLQ outq 0 10p

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
tran 5n $&tend 0 20n

* time constants from the step, 63.2% of the way
let before = tstep/2
let after = tclock - 3u
meas tran low find v(in) at=$&before
meas tran high find v(in) at=$&after
let target = low + (high - low)*(1 - exp(-1))
meas tran ti when v(filti)=$&target rise=1 from=$&tstep
meas tran tq when v(filtq)=$&target rise=1 from=$&tstep
let mixer_tau_i = ti - tstep
let mixer_tau_q = tq - tstep
let tau_us = 1e6*max(mixer_tau_i, mixer_tau_q)
echo "mixer_tau_i = $&mixer_tau_i"
echo "mixer_tau_q = $&mixer_tau_q"
echo "tau_us = $&tau_us"

* offset over the last four cycles of clocking, input at mid-supply
let from = tend - 4*tper
meas tran fi avg v(filti) from=$&from to=$&tend
meas tran fq avg v(filtq) from=$&from to=$&tend
meas tran vi avg v(in) from=$&from to=$&tend
let mixer_offset = (fi + fq)/2 - vi
let offset_mv = 1000*mixer_offset
echo "mixer_offset = $&mixer_offset"
echo "offset_mv = $&offset_mv"
.endc
.end
