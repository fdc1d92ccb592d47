channel_logic co-simulation through d_cosim: a search, then the clock sequencer's pre-roll, two readings with a lead-in between them, and idle cycles

* Run from the project root after make logic. The timing is the channel deck's, with the
* master clock's ticks at whole quarter periods and reset released just after a cycle boundary.

.param vdd=1.2
.param fexc=150k
.param tper={1/fexc}
.param tick={tper/4}
.param tclocks={36*tper}
.param tlead={78*tper}
.param tinside={80*tper}
.param tlate={90*tper}
.param tstop={118*tper}
.csparam tick={tick}
.csparam tclocks={tclocks}
.csparam tlead={tlead}
.csparam tstop={tstop}

* Master clock, strobes and reset
* The master clock is the channel deck's digital oscillator, rising at whole ticks from time zero.
vcontrol control 0 0
aclk control dclk master
.model master d_osc cntl_array=[0 1] freq_array=[{4*fexc} {4*fexc}] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12
vclks clks 0 pulse 0 {vdd} 30u 5n 5n 1u 50u 5
vrst rst 0 pwl 0 0 20u 0 20.005u {vdd}

* Starts half a tick before the pre-roll and the sensing reading's lead-in, and once inside each of
* that lead-in and reading, where they are ignored
* The lead-in's start is seen on the tick where the reference reading ends, which begins it at once.
vstart start 0 pwl 0 0
+ {tclocks - tick/2} 0 {tclocks - tick/2 + 5n} {vdd} {tclocks + tick/2} {vdd} {tclocks + tick/2 + 5n} 0
+ {tlead - tick/2} 0 {tlead - tick/2 + 5n} {vdd} {tlead + tick/2} {vdd} {tlead + tick/2 + 5n} 0
+ {tinside - tick/2} 0 {tinside - tick/2 + 5n} {vdd} {tinside + tick/2} {vdd} {tinside + tick/2 + 5n} 0
+ {tlate - tick/2} 0 {tlate - tick/2 + 5n} {vdd} {tlate + tick/2} {vdd} {tlate + tick/2 + 5n} 0

* Comparator stand-in, 5 uA against the DAC, as in the search's co-simulation test
itarget 0 sense 5u
bdac sense 0 i = 0.5u*(v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3)) - 0.25u
rsense sense 0 1meg
acmp [sense] [dcmp] cmpbridge
.model cmpbridge adc_bridge in_low=0 in_high=0

* Logic under test
* d_cosim takes the first node of each vector as its most significant bit.
ain [start rst clks] [dstart drst dclks] inbridge
.model inbridge adc_bridge in_low={vdd/2} in_high={vdd/2}
alogic [dstart dcmp drst dclks dclk] [drestart dhold dreading dclkq dclki ddone dc3 dc2 dc1 dc0] logic
.model logic d_cosim simulation="build/logic/channel_cosim.so"
aout [drestart dhold dreading dclkq dclki ddone dc3 dc2 dc1 dc0]
+ [restart hold reading cq ci done c3 c2 c1 c0] outbridge
.model outbridge dac_bridge out_low=0 out_high=1 out_undef=0.5

.control
set num_threads=1
let tend = 0
let half = tick/2
tran $&half $&tstop

* Nothing is checked unless the transient reached its end
let tend = time[length(time) - 1]
if tend lt tstop - 1n
  echo "FAIL the transient stopped at $&tend s"
  echo "channel_cosim: no checks"
  quit 1
end

* Edges of the first pre-roll cycle: CLKI rises half a period after the boundary and CLKQ a tick later
meas tran ci_rise when v(ci)=0.5 rise=1
meas tran cq_rise when v(cq)=0.5 rise=1

let ci_delay = ci_rise - tclocks - 2*tick
let cq_step = cq_rise - ci_rise - tick
let edge_failures = 0
if ci_delay < 0 or ci_delay > 5e-9
  let edge_failures = edge_failures + 1
  echo "FAIL first CLKI rise $&ci_delay s after its tick, expected 0 to 5 ns"
end

* HOLD rises on the pre-roll's first tick. RESTART falls there, again at the end of the pre-roll's
* eighth cycle and at the end of the lead-in's second, two cycles before each reading.
meas tran hold_rise when v(hold)=0.5 rise=1
meas tran restart_fall1 when v(restart)=0.5 fall=1
meas tran restart_fall2 when v(restart)=0.5 fall=2
meas tran restart_fall3 when v(restart)=0.5 fall=3
let hold_delay = hold_rise - tclocks
let restart_delay1 = restart_fall1 - tclocks
let restart_delay2 = restart_fall2 - tclocks - 32*tick
let restart_delay3 = restart_fall3 - tlead - 8*tick
if hold_delay < 0 or hold_delay > 5e-9
  let edge_failures = edge_failures + 1
  echo "FAIL HOLD rise $&hold_delay s after the pre-roll's first tick, expected 0 to 5 ns"
end
if restart_delay1 < 0 or restart_delay1 > 5e-9
  let edge_failures = edge_failures + 1
  echo "FAIL first RESTART fall $&restart_delay1 s after cycle 36 begins, expected 0 to 5 ns"
end
if restart_delay2 < 0 or restart_delay2 > 5e-9
  let edge_failures = edge_failures + 1
  echo "FAIL second RESTART fall $&restart_delay2 s after cycle 44 begins, expected 0 to 5 ns"
end
if restart_delay3 < 0 or restart_delay3 > 5e-9
  let edge_failures = edge_failures + 1
  echo "FAIL third RESTART fall $&restart_delay3 s after cycle 80 begins, expected 0 to 5 ns"
end
* The bridge's 1 ns ramp falls between two time points, so a crossing read off the
* analog node is good to a few tens of ps, while the digital events are exact.
if abs(cq_step) > 0.1n
  let edge_failures = edge_failures + 1
  echo "FAIL first CLKQ rise $&cq_step s off a tick after CLKI"
end
echo "edge CLKI $&ci_delay s after its tick, CLKQ a tick later within $&cq_step s"
echo "edge HOLD $&hold_delay s after its tick, RESTART $&restart_delay1 s, $&restart_delay2 s and $&restart_delay3 s"

* Samples in the middle of every interval between ticks
* linearize makes a new plot without the vectors above, so their count goes over in a variable.
set edge_failures = "$&edge_failures"
linearize v(restart) v(hold) v(reading) v(cq) v(ci) v(done) v(c3) v(c2) v(c1) v(c0)

let cases = 6
let failures = $edge_failures

* Search: code 10 and done after the fifth strobe, at the first tick of the pre-roll
let k = 2*36*4 + 1
let code = floor(v(c0)[k] + 0.5) + 2*floor(v(c1)[k] + 0.5) + 4*floor(v(c2)[k] + 0.5) + 8*floor(v(c3)[k] + 0.5)
let done_seen = floor(v(done)[k] + 0.5)
let cases = cases + 1
if code <> 10 or done_seen <> 1
  let failures = failures + 1
  echo "FAIL search: code $&code done $&done_seen, expected code 10 done 1"
end

* Every tick from the first whole cycle after reset to the end
* Interval n follows tick n. Its cycle sets the mode, segment pattern N N I I I I N N, with both
* clocks a tick late in the first, fourth, fifth and last segments. RESTART is high while stopped, in
* the pre-roll's eighth cycle, 43, and in the lead-in's second, 79. HOLD is high from the pre-roll's
* first cycle, 36, to one cycle after the sensing reading, 114, but low in those two restart cycles.
compose pattern values 0 0 1 1 1 1 0 0
compose turned values 1 0 0 1 1 0 0 1
let first = 4*4
let last = 117*4
let n = first
let previous = 0
while n le last
  let cycle = floor(n/4)
  let phase = n - 4*cycle
  let running = 1
  let inverted = 1
  let in_reading = 0
  let turn = 0
  let want_restart = 0
  let want_hold = 0
  if cycle lt 36
    let running = 0
  end
  if cycle lt 36 or cycle eq 43 or cycle eq 79
    let want_restart = 1
  end
  if cycle ge 36 and cycle le 114 and cycle ne 43 and cycle ne 79
    let want_hold = 1
  end
  if cycle ge 46 and cycle lt 78
    let in_reading = 1
    let segment = floor((cycle - 46)/4)
    let inverted = pattern[segment]
    let turn = turned[segment]
  end
  if cycle ge 82 and cycle lt 114
    let in_reading = 1
    let segment = floor((cycle - 82)/4)
    let inverted = pattern[segment]
    let turn = turned[segment]
  end
  let want_i = 0
  if running
    let want_i = (phase lt 2)
    if turn
      let want_i = (phase gt 0 and phase lt 3)
    end
    if inverted
      let want_i = 1 - want_i
    end
  end
  let k = 2*n + 1
  let seen_i = floor(v(ci)[k] + 0.5)
  let seen_q = floor(v(cq)[k] + 0.5)
  let seen_r = floor(v(reading)[k] + 0.5)
  let seen_restart = floor(v(restart)[k] + 0.5)
  let seen_hold = floor(v(hold)[k] + 0.5)
  let cases = cases + 1
  if n gt first
    if seen_i <> want_i or seen_q <> previous or seen_r <> in_reading or seen_restart <> want_restart or seen_hold <> want_hold
      let failures = failures + 1
      echo "FAIL tick $&n cycle $&cycle phase $&phase: CLKI $&seen_i CLKQ $&seen_q reading $&seen_r RESTART $&seen_restart HOLD $&seen_hold, expected $&want_i $&previous $&in_reading $&want_restart $&want_hold"
    end
  end
  let previous = want_i
  let n = n + 1
end

echo "channel_cosim: cases $&cases failures $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
