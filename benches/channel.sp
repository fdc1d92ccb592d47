miclockin channel: search, then a reference reading and sensing readings of 30, 60 and 90 degrees, each of eight normal, inverted and turned segments

.include $ROOT/design/channel.spice
.include $ROOT/design/bias.spice
.include $ROOT/design/tia.spice
.include $ROOT/design/dac.spice
.include $ROOT/design/dac_array.spice
.include $ROOT/design/comparator.spice
.include $ROOT/design/mixer.spice
.include $ROOT/design/buffer.spice

* timing, all from the one excitation frequency
* A reading is eight segments of four cycles, normal (N) or with both clocks inverted (I), in the order
* N N I I I I N N, and the first, fourth, fifth and last turned (T), with both clocks a quarter period
* late, so that each of I and Q is read through both paths and a straight drift cancels on each output.
* Each segment's first cycle settles, the other three are averaged. The logic's clock sequencer makes
* CLKI and CLKQ from a master clock at four times fexc, with CLKQ a quarter period after CLKI,
* inversions and turns included, so the I and Q filters settle alike.
.param fexc=150k
.param tper={1/fexc}
.param tedge=5n
.param tstrobe=30u
.param tstrobes=50u
* The clocks start on the first cycle boundary after 240 us, when the 20 kHz search is done.
.param tclocks={ceil(240u*fexc - 1e-6)*tper}
.param tread={tclocks + 10*tper}
.param treading={32*tper}
* With paths = 1 the sensing path gets its own search. Its reset, three cycles before tsearch2, must
* follow the reference reading's last Q window, and its final code comes 14 cycles before tsens.
.param paths=0
.param tsearch2={tread + 40*tper}
* With wait cycles the clocks idle between the reference reading and the sensing reading's lead-in.
.param wait=0
.param tsens={tread + (paths ? 84 : 36 + wait)*tper}
* Further sensing readings follow the first every 36 cycles, each at its own applied phase. Each
* start comes where the reading before ends, and its reading follows a four-cycle lead-in.
.param sensing=3
.param tsens2={tsens + 36*tper}
.param tsens3={tsens2 + 36*tper}
.param tstop={tsens + (sensing - 1)*36*tper + treading + tper}
.param phase=30
.param phase2=60
.param phase3=90
.param ipd=5u
.param amp=0.4u
.param ipd_ref={ipd}
.param amp_ref={amp}
.param ripple=0
.param ripple_phase=45
.param ibias=10u
.param ibias_ripple=0
.param ibias_ripple_phase=45
* LED driver: frequency error of its modulation, whether it restarts at every RESTART or only once,
* its delay from RESTART's fall on each path, the modulation it leaves while held, and its third harmonic
.param ferr=0
.param restarts=1
.param latency=0
.param latency_sens={latency}
.param residual=0
.param harmonic=0
.csparam fexc={fexc}
.csparam tper={tper}
.csparam tread={tread}
.csparam tsens={tsens}
.csparam tstop={tstop}
.csparam ipd={ipd}
.csparam ipd_ref={ipd_ref}
.csparam sensing={sensing}
.csparam phase={phase}
.csparam phase2={phase2}
.csparam phase3={phase3}

* supplies, ramped at power-up, with optional ripple on VDD at the excitation frequency
* The transient starts from every node at zero (uic), which is the power-up itself.
VDD vddr 0 pwl 0 0 5u {vdd}
VRIPPLE vdd vddr sin 0 {ripple} {fexc} 0 0 {ripple_phase}
VDDB vddb 0 pwl 0 0 5u {vdd}
VDDI vddi 0 pwl 0 0 5u {vdd}

* bias current into IBIAS, nominal 10 uA, with optional ripple at the excitation frequency
.include $ROOT/benches/bias_mirror.inc
XMIRROR ibias vddb vddi bias_mirror current={ibias} ripple={ibias_ripple} ripple_phase={ibias_ripple_phase} freq={fexc}

* LED driver
* While RESTART is high the driver holds its light at the mean, so the search sees only DC. When
* RESTART falls, on a master-clock edge, the modulation starts from phase zero at fexc(1 + ferr),
* latency later. With restarts = 0 only the first fall restarts it.
.include $ROOT/benches/led_driver.inc
XLED restart lag sel light led_driver fexc={fexc} ferr={ferr} restarts={restarts} tonly={tclocks + tper/2}
+ latency={latency} latency_sens={latency_sens} residual={residual} harmonic={harmonic} vdd={vdd}

* photodiode: 10 pF, DC and peak current of the reference path, then of the sensing path
* The AC part is in phase with CLKI's fundamental in the reference reading. Half a cycle into
* the restart before each sensing reading the source moves on to that reading's path and phase.
* With paths = 1 the move comes half a cycle after the reference reading, before the second search.
.param tpath={paths ? tread + treading + tper/2 : tsens - 2.5*tper}
VSEL sel 0 pwl 0 0 {tpath} 0 {tpath + 1u} 1
VSEL2 sel2 0 pwl 0 0 {tsens2 - 2.5*tper} 0 {tsens2 - 2.5*tper + 1u} 1
VSEL3 sel3 0 pwl 0 0 {tsens3 - 2.5*tper} 0 {tsens3 - 2.5*tper + 1u} 1
BLAG lag 0 v = v(sel)*{phase} + v(sel2)*({phase2} - {phase}) + v(sel3)*({phase3} - {phase2})
BPD iin 0 i = {ipd_ref} + ({ipd} - {ipd_ref})*v(sel) + ({amp_ref} + ({amp} - {amp_ref})*v(sel))*v(light)
CPD iin 0 10p

* start of the clock sequencer, half a tick before a cycle boundary
* The first start begins ten inverted cycles of pre-roll at tclocks. A start while the clocks idle
* begins a four-cycle lead-in, whose second cycle is a restart. After the second search (paths = 1)
* the clocks have stopped, so the sensing reading's start comes ten cycles early for a pre-roll.
.param tstart2={tsens - (paths ? 10 : 4)*tper}
VSTART start 0 pwl 0 0
+ {tclocks - tper/8} 0 {tclocks - tper/8 + tedge} {vdd} {tclocks + tper/8} {vdd} {tclocks + tper/8 + tedge} 0
+ {tstart2 - tper/8} 0 {tstart2 - tper/8 + tedge} {vdd} {tstart2 + tper/8} {vdd} {tstart2 + tper/8 + tedge} 0
+ {tsens2 - 4*tper - tper/8} 0 {tsens2 - 4*tper - tper/8 + tedge} {vdd}
+ {tsens2 - 4*tper + tper/8} {vdd} {tsens2 - 4*tper + tper/8 + tedge} 0
+ {tsens3 - 4*tper - tper/8} 0 {tsens3 - 4*tper - tper/8 + tedge} {vdd}
+ {tsens3 - 4*tper + tper/8} {vdd} {tsens3 - 4*tper + tper/8 + tedge} 0

* search clock: five 1 us strobes at 20 kHz, and five more before the sensing reading when each path has its own search
VCS1 cs1 0 pulse 0 {vdd} {tstrobe} {tedge} {tedge} {1u - tedge} {tstrobes} 5
VCS2 cs2 0 pulse 0 {paths*vdd} {tsearch2} {tedge} {tedge} {1u - tedge} {tstrobes} 5
BCS cs 0 v = v(cs1) + v(cs2)
RCS cs clks 100

* strobe-edge comb and search logic
XCOMB1 strobe_comb first={tstrobe} period={tstrobes}
XCOMB2 strobe_comb first={paths ? tsearch2 : 2*tstop} period={tstrobes}
.include $ROOT/benches/channel_logic.inc
* The sequencer counts cycles from the release of rst, so each release falls just after a cycle
* boundary, the first one at or before 20 us, which is before the first strobe at every frequency.
.param trst={floor(20u*fexc + 1e-6)*tper}
VRST rst 0 pwl 0 0 {trst + tedge} 0 {trst + 2*tedge} {vdd}
+ {tsearch2 - 3*tper} {vdd} {tsearch2 - 3*tper + tedge} {(1 - paths)*vdd}
+ {tsearch2 - 2*tper} {(1 - paths)*vdd} {tsearch2 - 2*tper + tedge} {vdd}

* channel and its loads
XDUT vdd 0 iin ibias clki clkq clks hold d0 d1 d2 d3 cmp outi outq channel
CLI outi 0 10p
CLQ outq 0 10p

* Rf at this corner, temperature and die, from a replica of its legs
.include $ROOT/benches/rf_replica.inc

* reltol 1e-5: with the drawn signal path, 1e-4 moved the phase by up to 0.012 degree at 150 kHz
* and 0.1 at 4 kHz (note on the channel deck's reltol)
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
save v(outi) v(outq) v(xdut.vmid) v(d0) v(d1) v(d2) v(d3) v(vdd) i(vdd) i(vddi) v(iin) v(xdut.tout) i(vrfr)
* The co-simulated logic makes ngspice cut trtol from 7 to 1 for the whole circuit; xtrtol keeps the
* default, which saves a third of the time points and moves the phase error by 0.002 degree or less.
set xtrtol=7
* steps from the period, 50 ns and 5 ns at 150 kHz
let tmax = tper*0.0075
let tprint = tper*0.00075
tran $&tprint $&tstop 0 $&tmax uic

* transient cost that does not depend on the machine
let points_per_cycle = length(time)/(tstop*fexc)
echo "points_per_cycle = $&points_per_cycle"

* figures only from a transient that reached its end
let tend = time[length(time) - 1]
if tend lt tstop - 1n
  echo "channel: the transient stopped at $&tend s, no figures"
else

  * outputs and reading segments for the phase extraction
  * The windows are written as whole excitation cycles from time zero, because echo keeps only six
  * digits. numdgt 15 gives wrdata sixteen, so that no two time points print alike.
  set wr_singlescale
  set wr_vecnames
  set numdgt=15
  wrdata outputs.txt v(outi) v(outq)
  compose pattern values 0 0 1 1 1 1 0 0
  compose turned values 1 0 0 1 1 0 0 1
  let segment = 4
  echo "fexc $&fexc" > segments.txt
  echo "qshift 0.25" >> segments.txt
  echo "applied sens $&phase" >> segments.txt
  if sensing gt 1
    echo "applied sens2 $&phase2" >> segments.txt
  end
  if sensing gt 2
    echo "applied sens3 $&phase3" >> segments.txt
  end
  let last_reading = sensing
  foreach reading 0 1 2 3
    if $reading gt last_reading
      break
    end
    let start = tread*fexc
    if $reading gt 0
      let start = tsens*fexc + ($reading - 1)*36
    end
    let count = 0
    while count lt length(pattern)
      let first = start + count*segment + 1
      let last = start + count*segment + segment
      set reading_name = ref
      if $reading eq 1
        set reading_name = sens
      end
      if $reading eq 2
        set reading_name = sens2
      end
      if $reading eq 3
        set reading_name = sens3
      end
      set half = normal
      if pattern[count] eq 1
        set half = inverted
      end
      set label = {$reading_name}_{$half}
      if turned[count] eq 1
        set label = {$reading_name}_turned_{$half}
      end
      echo cycles $label $&first $&last >> segments.txt
      let count = count + 1
    end
  end

  * power while measuring, bias input included
  meas tran ivdd avg i(vdd) from=$&tread to=$&tstop
  meas tran ibias avg i(vddi) from=$&tread to=$&tstop
  meas tran vsupply avg v(vdd) from=$&tread to=$&tstop
  let power_uw = -1e6*vsupply*(ivdd + ibias)
  echo "power_uw = $&power_uw"

  * VMID against mid-supply, and the final code of the sensing reading
  meas tran vmid avg v(xdut.vmid) from=$&tread to=$&tstop
  let vmid_offset_mv = 1000*(vmid - vsupply/2)
  echo "vmid_offset_mv = $&vmid_offset_mv"
  meas tran dv0 find v(d0) at=$&tsens
  meas tran dv1 find v(d1) at=$&tsens
  meas tran dv2 find v(d2) at=$&tsens
  meas tran dv3 find v(d3) at=$&tsens
  let final_code = (dv0 gt vsupply/2) + 2*(dv1 gt vsupply/2) + 4*(dv2 gt vsupply/2) + 8*(dv3 gt vsupply/2)
  echo "final_code = $&final_code"

  * DC current left at the input and the DAC current in the sensing reading, from Rf's current into the summing node
  let rfdrop = v(xdut.tout) - v(iin)
  meas tran vrf avg rfdrop from=$&tsens to=$&tstop
  meas tran irfr avg i(vrfr) from=$&tsens to=$&tstop
  let irf = -vrf*irfr/0.02
  let residual_ua = 1e6*irf
  let idac_ua = 1e6*(ipd - irf)
  echo "residual_ua = $&residual_ua"
  echo "idac_ua = $&idac_ua"

end
.endc
.end
