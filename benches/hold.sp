miclockin hold: the sampled VREFH and reference sink gate on the front end at 4 kHz, their droop and step, and the ripple that reaches the TIA output

.include $ROOT/design/bias.spice
.include $ROOT/design/tia.spice
.include $ROOT/design/dac.spice
.include $ROOT/design/dac_array.spice

* timing from the 4 kHz excitation
* The droop run holds for the longest time that HOLD stays high, 35 cycles from the end of a restart
* cycle to one cycle after the reading, 8.75 ms at 4 kHz. Each ripple run measures four cycles
* tracking, then raises HOLD and measures four cycles held.
.param fexc=4k
.param tper={1/fexc}
.param tedge=5n
.param thold={2*tper}
.param tdroop={35*tper}
.param tsettle=10u
.param tdroop_stop={thold + tsettle + tdroop}
.param ttrack={2*tper}
.param thold_ripple={ttrack + 4*tper}
.param theld={thold_ripple + 2*tper}
.param tripple_stop={theld + 4*tper}
.param hold_at={thold}
.param ipd=5u
.param ripple=0
.param ibias_ripple=0
.csparam tper={tper}
.csparam fexc={fexc}
.csparam thold={thold}
.csparam tsettle={tsettle}
.csparam tdroop_stop={tdroop_stop}
.csparam ttrack={ttrack}
.csparam thold_ripple={thold_ripple}
.csparam theld={theld}
.csparam tripple_stop={tripple_stop}

* supplies, with optional ripple on VDD, 45 degrees from the excitation
VDD vddr 0 {vdd}
VRIPPLE vdd vddr sin 0 {ripple} {fexc} 0 0 45
VDDB vddb 0 {vdd}
VDDI vddi 0 {vdd}

* bias current into IBIAS, with optional ripple at the excitation frequency
.include $ROOT/benches/bias_mirror.inc
XMIRROR ibias vddb vddi bias_mirror ripple={ibias_ripple} freq={fexc}

* HOLD through a kit buffer, as the logic drives it
VHS holdsrc 0 pwl 0 0 {hold_at} 0 {hold_at + tedge} {vdd}
XBH hold holdsrc vdd 0 sg13g2_buf_1

* photodiode: 5 uA DC, 10 pF
CPD iin 0 10p
IPD iin 0 dc {ipd}

* DAC at code 10
VHI dhi 0 {vdd}
VLO dlo 0 0
XDAC vdd 0 dlo dhi dlo dhi iin vref idref vg dac

* bias and TIA, wired as in the channel
XBIAS vdd 0 ibias hold idref vg vmid vref vrefh bias
XTIA vdd 0 iin vrefh tout tout ibias tia
XWVREFH vrefh 0 cparasitic c=30f
XWVG vg 0 cparasitic c=30f

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
save v(vrefh) v(vg) v(xbias.sinkg) v(tout)
* Each op and transient starts a new plot, so figures carry over as strings.
let tstep = tper/500
let tmax = tper/50
set tstep = "$&tstep"
set tmax = "$&tmax"
set complete = 1

* transimpedance at the operating point, 0.25 uA either side of 5 uA
alterparam ipd = 4.75u
reset
op
let tout_low = v(tout)
set tout_low = "$&tout_low"
alterparam ipd = 5.25u
reset
op
let rt = (v(tout) - $tout_low)/0.5u
let transimpedance_kohm = rt/1e3
echo "transimpedance_kohm = $&transimpedance_kohm"
set rt = "$&rt"
alterparam ipd = 5u

* droop and step, no ripple
* Each transient starts from the operating point with HOLD low, so the references start settled. The
* gate line is not held (see the note on holding the DAC gate line), and its figures show how far VG
* moves while the reference sink is held.
reset
tran $tstep $&tdroop_stop 0 $tmax
let tend = time[length(time) - 1]
if tend lt tdroop_stop - 1n
  echo "hold: the droop transient stopped at $&tend s, no figures"
  set complete = 0
else
  let before = thold - 1u
  let after = thold + tsettle
  meas tran vrefh0 find v(vrefh) at=$&before
  meas tran vrefh1 find v(vrefh) at=$&after
  meas tran vrefh2 find v(vrefh) at=$&tdroop_stop
  meas tran vg0 find v(vg) at=$&before
  meas tran vg1 find v(vg) at=$&after
  meas tran vg2 find v(vg) at=$&tdroop_stop
  meas tran sink0 find v(xbias.sinkg) at=$&before
  meas tran sink1 find v(xbias.sinkg) at=$&after
  meas tran sink2 find v(xbias.sinkg) at=$&tdroop_stop
  let vrefh_hold_step_uv = 1e6*(vrefh1 - vrefh0)
  let vrefh_droop_uv = 1e6*(vrefh2 - vrefh1)
  let vg_hold_step_uv = 1e6*(vg1 - vg0)
  let vg_droop_uv = 1e6*(vg2 - vg1)
  let sink_gate_hold_step_uv = 1e6*(sink1 - sink0)
  let sink_gate_droop_uv = 1e6*(sink2 - sink1)
  echo "vrefh_hold_step_uv = $&vrefh_hold_step_uv"
  echo "vrefh_droop_uv = $&vrefh_droop_uv"
  echo "vg_hold_step_uv = $&vg_hold_step_uv"
  echo "vg_droop_uv = $&vg_droop_uv"
  echo "sink_gate_hold_step_uv = $&sink_gate_hold_step_uv"
  echo "sink_gate_droop_uv = $&sink_gate_droop_uv"
end

* ripple runs, 1 mV on VDD (kind 1), then 10 nA on IBIAS (kind 2)
* The 4 kHz part of the TIA output over four whole cycles, tracking (mode 1) and then held (mode 2),
* with a straight line between each window's ends taken out, over the transimpedance.
alterparam hold_at = $&thold_ripple
foreach kind 1 2
  if $kind eq 1
    alterparam ripple = 1m
    alterparam ibias_ripple = 0
  else
    alterparam ripple = 0
    alterparam ibias_ripple = 10n
  end
  reset
  tran $tstep $&tripple_stop 0 $tmax
  let tend = time[length(time) - 1]
  if tend lt tripple_stop - 1n
    echo "hold: ripple run $kind stopped at $&tend s, no figures"
    set complete = 0
  else
    foreach mode 1 2
      let from = theld
      if $mode eq 1
        let from = ttrack
      end
      let to = from + 4*tper
      let v0 = -1
      let v1 = -1
      meas tran v0 find v(tout) at=$&from
      meas tran v1 find v(tout) at=$&to
      let flat = v(tout) - v0 - (v1 - v0)*(time - from)/(4*tper)
      let flatc = flat*cos(2*pi*fexc*time)
      let flats = flat*sin(2*pi*fexc*time)
      let rc = 0
      let rs = 0
      meas tran rc integ flatc from=$&from to=$&to
      meas tran rs integ flats from=$&from to=$&to
      let ripple_na = 1e9*2*sqrt(rc^2 + rs^2)/(4*tper)/$rt
      if $kind eq 1
        if $mode eq 1
          echo "ripple_supply_track_na = $&ripple_na"
        else
          echo "ripple_supply_na = $&ripple_na"
        end
      else
        if $mode eq 1
          echo "ripple_ibias_track_na = $&ripple_na"
        else
          echo "ripple_ibias_na = $&ripple_na"
        end
      end
    end
  end
end
echo "hold_runs_complete = $complete"
.endc
.end
