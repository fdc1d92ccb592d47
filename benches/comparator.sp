* comparator offset and decision time with its input filter

.param vin=0

* supply
Vsupply vdd 0 {vdd}

* input through the channel's two-section filter
Vsignal signal 0 {vdd/2 + vin}
Xfilter_r1 signal filt 0 rppd w=0.5u l=1946u
Xfilter_c1 filt 0 cap_cmim w=55u l=55u
Xfilter_r2 filt inp 0 rppd w=0.5u l=1946u
Xfilter_c2 inp 0 cap_cmim w=55u l=55u

* mid-supply reference with its divider impedance
Vmid mid 0 {vdd/2}
Xmid_r mid inn 0 rppd w=0.5u l=389u
Xmid_c inn 0 cap_cmim w=141u l=141u

* search clock
Vclock clock 0 pulse(0 {vdd} 20n 5n 5n 1u 50u)
Rclock clock clk 100

Xdut vdd 0 inp inn clk out comparator
* the search logic behind OUT
Cout out 0 5f

* SR latch start state
* Each trial starts the latch opposite to the decision it expects where it can,
* so that a latch which fails to switch shows as a stale OUT.
.param latch_start=0
.ic v(xdut.q)={latch_start * vdd}

.options method=gear reltol=1e-5 abstol=1e-10

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(clk) v(out) v(xdut.op) v(xdut.on) vsupply#branch

* search state
* Trials 0 and 1 check the bracket ends and the next 10 halve the 80 mV bracket
* to 0.08 mV. These stop well before the clock falls. The last two trials repeat
* the final bracket ends over the whole strobe, so that the decisions must repeat
* and the SR latch must hold them after the clock falls.
set searches = 12
set trials = 14
set low = -0.04
set high = 0.04
set low_diff = 0
set high_diff = 0
set delay_max = 0
set kick_max = 0
set idle_max = 0
set failed = 0
set trial = 0

while $trial lt $trials
  set full = 0
  if $trial eq 0
    set try = $low
  end
  if $trial eq 1
    set try = $high
  end
  if $trial gt 1
    let middle = ($low + $high) / 2
    set try = "$&middle"
  end
  if $trial eq $searches
    set try = $low
    set full = 1
  end
  if $trial gt $searches
    set try = $high
    set full = 1
  end

  * fresh trial
  set start = 0
  if ($trial eq 0) + ($trial eq $searches)
    set start = 1
  end
  alterparam vin = $try
  alterparam latch_start = $start
  reset

  * The step is held to 1 ns. With 2 ns steps some samples stopped on a too small
  * timestep while the clock fell.
  if $full eq 1
    tran 1n 1.2u 0 1n
    set window = 1.1u
  else
    tran 1n 200n 0 1n
    set window = 190n
  end

  * levels before and during the strobe, kickback until the strobe ends
  let supply = -1
  let inp_level = -1
  let inn_level = -1
  let op_level = -1
  let on_level = -1
  let out_strobe = -1
  let inp_max = -1
  let inp_min = -1
  meas tran supply find v(vdd) at=15n
  meas tran inp_level find v(inp) at=15n
  meas tran inn_level find v(inn) at=15n
  meas tran op_level find v(xdut.op) at=190n
  meas tran on_level find v(xdut.on) at=190n
  meas tran out_strobe find v(out) at=190n
  meas tran inp_max max v(inp) from=20n to=$window
  meas tran inp_min min v(inp) from=20n to=$window
  let missing = (supply eq -1) + (inp_level eq -1) + (inn_level eq -1) + (op_level eq -1)
  let missing = missing + (on_level eq -1) + (out_strobe eq -1) + (inp_max eq -1) + (inp_min eq -1)
  if missing gt 0
    echo "error: trial $trial at vin = $try lost a measure"
    set failed = 1
    break
  end

  * decision read from the StrongARM, which must have resolved
  let half = supply / 2
  let spread = abs(op_level - on_level)
  if spread lt 0.8 * supply
    echo "error: trial $trial at vin = $try did not resolve"
    set failed = 1
    break
  end
  let decision = on_level lt op_level
  let latched = (out_strobe gt half) eq decision
  if latched eq 0
    echo "error: trial $trial at vin = $try left the SR latch stale"
    set failed = 1
    break
  end

  * clock to OUT, wherever OUT switched
  if decision ne $start
    let delay = -1
    if decision eq 1
      meas tran delay trig v(clk) val=$&half rise=1 targ v(out) val=$&half rise=1
    else
      meas tran delay trig v(clk) val=$&half rise=1 targ v(out) val=$&half fall=1
    end
    if delay eq -1
      echo "error: trial $trial at vin = $try has no OUT edge"
      set failed = 1
      break
    end
    let delay_max = max($delay_max, delay)
    set delay_max = "$&delay_max"
  end

  let kick = max(inp_max - inp_level, inp_level - inp_min)
  let kick_max = max($kick_max, kick)
  set kick_max = "$&kick_max"

  * hold after the clock falls, and idle supply current
  if $full eq 1
    let out_hold = -1
    let idle = 1
    meas tran out_hold find v(out) at=1.15u
    meas tran idle avg vsupply#branch from=1.1u to=1.2u
    if (out_hold eq -1) + (idle eq 1)
      echo "error: trial $trial at vin = $try lost a measure"
      set failed = 1
      break
    end
    let held = (out_hold gt half) eq decision
    if held eq 0
      echo "error: trial $trial at vin = $try lost the decision after the strobe"
      set failed = 1
      break
    end
    let idle_max = max($idle_max, -idle)
    set idle_max = "$&idle_max"
  end

  * bracket update
  let difference = inp_level - inn_level
  let expected = 1
  if $trial eq 0
    let expected = 0
  end
  if $trial eq $searches
    let expected = 0
  end
  if ($trial lt 2) + ($trial ge $searches)
    if decision ne expected
      echo "error: trial $trial at vin = $try decided $&decision, expected $&expected"
      set failed = 1
      break
    end
  end
  if $trial eq 0
    set low_diff = "$&difference"
  end
  if $trial eq 1
    set high_diff = "$&difference"
  end
  if ($trial gt 1) * ($trial lt $searches)
    if decision eq 1
      set high = $try
      set high_diff = "$&difference"
    else
      set low = $try
      set low_diff = "$&difference"
    end
  end
  echo "trial $trial vin $try difference $&difference decision $&decision"

  destroy all
  let next = $trial + 1
  set trial = "$&next"
end

* figures
if $failed eq 0
  let offset_mv = ($low_diff + $high_diff) / 2 * 1e3
  let resolution_mv = ($high_diff - $low_diff) * 1e3
  if resolution_mv gt 0.1
    echo "error: bracket of $&resolution_mv mV is wider than 0.1 mV"
    set failed = 1
  end
end
if $failed eq 0
  let decision_ns = $delay_max * 1e9
  let kickback_mv = $kick_max * 1e3
  let idle_na = $idle_max * 1e9
  echo "offset_mv = $&offset_mv"
  echo "decision_ns = $&decision_ns"
  echo "kickback_mv = $&kickback_mv"
  echo "idle_na = $&idle_na"
else
  quit 1
end
.endc

.end
