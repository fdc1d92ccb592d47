miclockin search: the four-step search of the DAC code on the whole front end, and the DC current it leaves

.include $ROOT/design/channel.spice
.include $ROOT/design/bias.spice
.include $ROOT/design/tia.spice
.include $ROOT/design/dac.spice
.include $ROOT/design/dac_array.spice
.include $ROOT/design/comparator.spice
.include $ROOT/design/mixer.spice
.include $ROOT/design/buffer.spice

.param fexc=150k
.param tper={1/fexc}
.param tedge=5n
.param tstrobe=30u
.param tstrobes=50u
.param tfinal={tstrobe + 4*tstrobes + 1u}
.param ipd=5u
.param amp=0.4u
* 1: the LED driver holds its light at the mean while RESTART is high, as the datasheet asks, less a
* residual fraction of its modulation. 0: it modulates throughout, which leaves the search to the
* comparator's filter alone.
.param held=1
.param residual=0
.param ibias=10u
.param ibias_ripple=0
.param ibias_ripple_phase=45
.param tavg={tfinal + 6*tper}
.param tstop={tavg + 3*tper}
.csparam tavg={tavg}
.csparam tstrobe={tstrobe}
.csparam tstrobes={tstrobes}
.csparam tper={tper}
.csparam fexc={fexc}
.csparam tstop={tstop}
.csparam ipd={ipd}
.csparam held={held}
.csparam residual={residual}

* supplies, ramped at power-up
* The transient starts from every node at zero (uic), which is the power-up itself.
VDD vdd 0 pwl 0 0 5u {vdd}
VDDB vddb 0 pwl 0 0 5u {vdd}

* bias current into IBIAS, nominal 10 uA, with optional ripple at the excitation frequency
.include $ROOT/benches/bias_mirror.inc
XMIRROR ibias vddb vddb bias_mirror current={ibias} ripple={ibias_ripple} ripple_phase={ibias_ripple_phase} freq={fexc}

* photodiode: 5 uA DC, 400 nA peak, 10 pF
* The logic holds RESTART high through the search, so with held = 1 only the residual is left.
.include $ROOT/benches/led_driver.inc
XLED restart 0 0 light led_driver fexc={fexc} held={held} residual={residual} vdd={vdd}
BPD iin 0 i = {ipd} + {amp}*v(light)
CPD iin 0 10p

* the clock sequencer stays stopped: demodulation clocks low, references tracking
VSTART start 0 0

* search clock: five 1 us strobes at 20 kHz
VCS cs 0 pulse 0 {vdd} {tstrobe} {tedge} {tedge} {1u - tedge} {tstrobes} 5
RCS cs clks 100

* strobe-edge comb and the channel's logic
XCOMB strobe_comb first={tstrobe} period={tstrobes}
.include $ROOT/benches/channel_logic.inc
.param trst={floor(20u*fexc + 1e-6)*tper}
VRST rst 0 pwl 0 0 {trst + tedge} 0 {trst + 2*tedge} {vdd}

* channel and its loads
XDUT vdd 0 iin ibias clki clkq clks hold d0 d1 d2 d3 cmp outi outq channel
CLI outi 0 10p
CLQ outq 0 10p

* Rf at this corner, temperature and die, from a replica of its legs
.include $ROOT/benches/rf_replica.inc

.options method=gear reltol=1e-4 abstol=1e-11
.control
set num_threads=1
save v(iin) v(xdut.tout) v(xdut.cmpin) v(d0) v(d1) v(d2) v(d3) v(done) v(vdd) i(vrfr)
* steps from the period with the light modulated, 50 ns at 150 kHz, and from the strobes with it held,
* or from the period where that is shorter and a residual modulation is left
let tmax = tper*0.0075
if held gt 0
  let tmax = tstrobes*0.005
  if residual gt 0 and tper*0.0075 lt tmax
    let tmax = tper*0.0075
  end
end
tran 10n $&tstop 0 $&tmax uic

* figures only from a transient that reached its end
let tend = time[length(time) - 1]
if tend lt tstop - 1n
  echo "search: the transient stopped at $&tend s, no figures"
else

  * final code
  meas tran vsupply avg v(vdd) from=$&tavg to=$&tstop
  meas tran dv0 find v(d0) at=$&tavg
  meas tran dv1 find v(d1) at=$&tavg
  meas tran dv2 find v(d2) at=$&tavg
  meas tran dv3 find v(d3) at=$&tavg
  let final_code = (dv0 gt vsupply/2) + 2*(dv1 gt vsupply/2) + 4*(dv2 gt vsupply/2) + 8*(dv3 gt vsupply/2)
  echo "final_code = $&final_code"

  * ripple on the comparator input
  * The excitation-frequency part of v(cmpin) over the cycle before each judging strobe, with the
  * trial's settling slope taken out as a straight line between the cycle's ends. When a cycle is
  * longer than a trial, the cycle before tavg stands in, with the final code settled and the
  * light as it was through the search.
  let ripple_max = 0
  let strobe = 1
  let last_strobe = 4
  if tper gt tstrobes - 1u
    let strobe = 5
    let last_strobe = 5
  end
  while strobe le last_strobe
    let to = tstrobe + strobe*tstrobes - 0.1u
    if strobe eq 5
      let to = tavg
    end
    let from = to - tper
    let v0 = -1
    let v1 = -1
    meas tran v0 find v(xdut.cmpin) at=$&from
    meas tran v1 find v(xdut.cmpin) at=$&to
    let flat = v(xdut.cmpin) - v0 - (v1 - v0)*(time - from)/tper
    let flatc = flat*cos(2*pi*fexc*time)
    let flats = flat*sin(2*pi*fexc*time)
    let rc = 0
    let rs = 0
    meas tran rc integ flatc from=$&from to=$&to
    meas tran rs integ flats from=$&from to=$&to
    let ripple_max = max(ripple_max, 2*fexc*sqrt(rc^2 + rs^2))
    let strobe = strobe + 1
  end
  let cmp_ripple_mv = 1000*ripple_max
  echo "cmp_ripple_mv = $&cmp_ripple_mv"

  * DC current left at the input
  * Rf's current from the TIA output into the summing node is the photodiode current less the DAC's.
  let rfdrop = v(xdut.tout) - v(iin)
  meas tran vrf avg rfdrop from=$&tavg to=$&tstop
  meas tran irfr avg i(vrfr) from=$&tavg to=$&tstop
  let irf = -vrf*irfr/0.02
  let residual_ua = 1e6*irf
  let idac_ua = 1e6*(ipd - irf)
  echo "residual_ua = $&residual_ua"
  echo "idac_ua = $&idac_ua"

end
.endc
.end
