# miclockin

miclockin is the receive channel of a lock-in phase-fluorometric dissolved-oxygen interface in IHP SG13G2.
Photodiode current goes in, and two demodulated outputs, I and Q, come out. The luminescence phase is
arctan(Q/I) of a sensing reading minus that of a 0-degree reference reading, and it must hold within
0.5 degree at 150 kHz excitation over process, 1.08 to 1.32 V and -20 to 85 C. The block sits beside
the probe's LED driver and microcontroller, which supply the bias current and the clocks.

A transimpedance amplifier (TIA) takes the photodiode current, after a 4-bit PMOS current DAC has
cancelled its DC part at the input. A four-step search sets the DAC code with a StrongARM comparator.
Two transmission-gate mixers demodulate the TIA output with square I and Q clocks into RC filters, and
two followers drive the outputs. Each reading alternates segments with both clocks as they are and
with both inverted, and the difference of the two kinds removes every static error. In half of the
segments both clocks also run a quarter period late, so that I and Q are each read through both
paths and a mismatch between the paths, a CLKQ skew or a frequency error of the LED driver drops out.

```
                    VDD
                     |
         DAC: 32 PMOS units of 0.25 uA      (one half unit feeds VREF)
         30 of them steered by D0..D3       (unit array drawn, common centroid)
                     |
 IIN --+-------------+-----[ TIA ]---+-- TOUT --+-----------------+
       |             |     + = VREF  |          |                 |
    PD 10 pF         +--Rf 100k------+    mixer I (CLKI)    mixer Q (CLKQ)
                     +--Cf 1.18p-----+    TG, 50k, 40 pF    TG, 50k, 40 pF
                                     |          |                 |
                        two sections of     follower I       follower Q
                        1M and 4.5 pF           |                 |
                                     |       OUTI              OUTQ
                comparator against VMID  (drawn, common centroid)
                strobed by CLKS
                                     |
                    CMP -> sar_search (SystemVerilog) -> D0..D3
```

## Results

The TIA, the I and Q mixer pair, the follower pair, the comparator and the DAC unit array are
drawn; wherever a bench uses them, signoff simulates their extracted layout (capacitance only). The
bias block and the wiring between the blocks are schematic with estimated wire loads, and are
drawn next. "Extracted signal path" below means all five drawn blocks from their layouts and the
bias block as a schematic. The run column names the bench of `signoff/miclockin.toml` and the
corner. Every figure is from one run of `.ci/run` on a clean clone of commit ec0427c, which took
38 minutes (2256 s) on 8 cores and ended SIGNOFF PASS for all six configurations (miclockin,
comparator, dac, tia, mixer and buffer), with the five planted faults caught. Later commits change
documents and the scripts of the frequency-error plot, the datasheet table and the crossings table
only, which CI does not run. The datasheet (doc/datasheet.md) gives every figure at every corner.

| Row | Limit | Figure | View | Run |
|---|---|---|---|---|
| Phase error at typical (phase_typical) | within 0.3 deg | 0.0015 deg | extracted signal path | channel, tt |
| Phase error at every corner (phase_corners) | within 0.5 deg | 0.0015 deg worst (tt); 0.0011 at slow, -0.0005 at fast | extracted signal path | channel, tt, slow and fast |
| Residual DC current after the search (residual_dc, residual_dc_extracted) | within 1.0 uA at mean plus and minus 3 sigma | -0.66 to +0.83 uA in signoff/miclockin.toml, -0.64 to +0.89 in signoff/dac.toml | extracted signal path (signoff/dac.toml: extracted DAC array only) | search, slow, -20 and 85 C, 20 mismatch samples each, in signoff/miclockin.toml and signoff/dac.toml |
| Comparator offset (comparator_offset, comparator_offset_extracted) | within 30 mV at mean plus and minus 3 sigma | -9.2 to +13.1 mV | extracted comparator | comparator, slow, -20 and 85 C, 30 mismatch samples each, signoff/comparator.toml |
| TIA bandwidth (tia_bandwidth, tia_bandwidth_extracted) | at least 1 MHz | 1.463 MHz worst (slow); 1.455 at slow and 85 C | extracted signal path; signoff/tia.toml: 1.462 MHz with the extracted TIA alone | tia, every corner |
| TIA phase margin (tia_stability) | at least 45 deg | 58.3 deg worst (fast) | extracted signal path | tia, every corner |
| Follower phase margin with 10 pF on each output (buffer_stability, buffer_stability_extracted) | at least 45 deg | 77.96 deg worst (slow), the same in signoff/buffer.toml | extracted mixers and followers | buffer, every corner |
| Phase error with the extracted mixers (phase_typical_extracted) | within 0.3 deg | 0.0025 deg | extracted mixer pair, other blocks schematic | channel in signoff/mixer.toml, tt, one sensing reading |
| Input noise at 100 kHz (input_noise) | at most 1.5 pA/rtHz | 1.276 pA/rtHz | extracted signal path | noise, tt, 85 C, .noise estimate |
| Power (power) | at most 600 uW | 200.1 uW | extracted signal path | channel, tt, from the transient |
| Model against transistors (model_agreement) | within 0.15 deg | 0.0031 deg worst (slow); 0.0005 at tt, 0.0013 at fast | model, parameters from block runs of each corner | channel, tt, slow and fast |
| Phase nonlinearity over 0 to 90 deg, stretch (model_nonlinearity) | at most 0.3 deg | 0.0118 deg worst (slow) | model | channel, tt, slow and fast |
| Phase precision at 100 nA peak, stretch (model_precision) | at most 0.2 deg sigma | 0.253 deg at tt, 0.248 at slow, 0.252 at fast (unmet, on the pending list; the .noise estimate counts the held sink's copy chain) | model, noise from each corner's .noise | channel, tt, slow and fast, 24 seeded readings |
| Logic bench (logic_bench) and reset test (logic_reset) | 0 failures, 0 unknowns | 0 failures in 641 cases (316 of the search, 325 of the sequencer), 0 unknowns | RTL in Icarus, on the model | logic |
| Flow (flow_violations, flow_setup_slack, flow_hold_slack) | 0 violations, slack of 0 or more | 0 violations, setup slack 5.20 ns at slow, hold slack 0.148 ns at fast, 20 ns clocks | routed layout of the stock OpenROAD flow | flow |

The project's own rows, for cases met at review and at the crossings of the ranges:

| Row | Limit | Figure | Run |
|---|---|---|---|
| tia_bandwidth_slow_hot | at least 1.0 MHz | 1.455 MHz | tia, slow, 85 C |
| search_ripple | at most 2.5 mV | 1.80 mV at tt, 1.44 at slow, 2.27 at fast | search, every corner, light modulated through the search (held = 0) |
| residual_ibias_low | within 1.0 uA at mean plus and minus 3 sigma | 0.31 to 0.77 uA | search, slow, -20 and 85 C, IBIAS 9 uA and 7.5 uA of photodiode DC, 10 mismatch samples each |
| phase_supply_ripple | within 0.1 deg | 0.0052 deg | channel, tt, 1 mV peak on VDD at 150 kHz, 45 degrees from the excitation |
| phase_ibias_ripple | within 0.05 deg | -0.0012 deg | channel, tt, 100 nA peak, 10 nA peak on IBIAS at 150 kHz, 45 degrees from the excitation |
| phase_own_paths | within 0.5 deg | -0.0082 deg | channel, tt, each reading with its own search (reference 2.5 uA and 250 nA peak, sensing 5 uA and 400 nA) |
| phase_restart_latency | within 0.05 deg | 0.0007 deg | channel, tt, 150 kHz, the modulation starting 100 ns after every fall of RESTART |
| phase60_corners | within 0.5 deg | -0.0088 deg worst (slow); -0.0057 at tt, -0.0037 at fast | channel, every corner, the 60-degree reading |
| phase90_corners | within 0.5 deg | -0.0186 deg worst (slow); -0.0123 at tt, -0.0094 at fast | channel, every corner, the 90-degree reading |
| phase_mismatch | within 0.5 deg at mean plus and minus 3 sigma | -0.007 to +0.011 deg | channel, tt, 10 mismatch samples |
| phase_mismatch_90 | within 0.5 deg at mean plus and minus 3 sigma | -0.023 to -0.003 deg | channel, tt, the same 10 samples at 90 degrees |
| mixer_settling | at most 3 us | 2.06 us at tt, 2.50 at slow, 1.69 at fast | mixer, every corner |
| phase_4k_corners, phase60_4k_corners, phase90_4k_corners | within 0.5 deg | 0.018 deg worst (slow, 60 deg); every reading within 0.018 | channel, every corner, 4 kHz |
| model_agreement_4k | at most 0.15 deg | 0.0065 deg worst (slow); 0.0047 at tt, 0.0002 at fast | channel, every corner, 4 kHz |
| model_precision_4k, stretch | at most 0.2 deg | 0.185 at tt, 0.181 at slow, 0.184 at fast | channel, every corner, 4 kHz, 24 seeded readings |
| phase_supply_ripple_4k | within 0.1 deg | 0.0175 deg | channel, tt, 4 kHz, 1 mV peak on VDD at 45 degrees |
| phase_ibias_ripple_4k | within 0.05 deg | 0.0036 deg | channel, tt, 4 kHz, 100 nA peak, 10 nA peak on IBIAS at 45 degrees |
| phase_wait_4k | within 0.3 deg | 0.0046 deg | channel, tt, 4 kHz, 8 idle cycles between the reference reading and the sensing reading's lead-in |
| phase_ferr_plus, phase60_ferr_plus, phase90_ferr_plus | within 0.5 deg | +0.0098, +0.0038, -0.0110 deg at 30, 60 and 90 degrees | channel, tt, 150 kHz, LED driver 1% fast |
| phase_ferr_minus, phase60_ferr_minus, phase90_ferr_minus | within 0.5 deg | -0.0104, -0.0164, -0.0061 deg | channel, tt, 150 kHz, LED driver 1% slow |
| phase_ferr_plus_4k, phase60_ferr_plus_4k, phase90_ferr_plus_4k | within 0.5 deg | +0.0070, +0.0072, -0.0052 deg | channel, tt, 4 kHz, LED driver 1% fast |
| phase_ferr_minus_4k, phase60_ferr_minus_4k, phase90_ferr_minus_4k | within 0.5 deg | -0.0117, -0.0240, -0.0311 deg | channel, tt, 4 kHz, LED driver 1% slow |
| model_ferr_sweep | within 0.5 deg | 0.0325 deg worst (slow); 0.0136 at tt, 0.0118 at fast | model, every corner, 150 kHz, 0 to 90 degrees with the LED driver 1% fast and 1% slow |
| model_ferr_sweep_4k | within 0.5 deg | 0.0292 deg worst (fast); 0.0291 at tt, 0.0289 at slow | model, every corner, 4 kHz, the same sweep |
| search_ripple_4k | at most 2.5 mV | 1.91 mV at tt, 2.05 at slow, 1.76 at fast | search, every corner, 4 kHz, light held with 5% of its modulation left |
| residual_4k | within 1.0 uA at mean plus and minus 3 sigma | -0.60 to +0.89 uA | search, slow, 4 kHz, -20 and 85 C, 10 mismatch samples each |
| vrefh_hold_step | within 500 uV | 37 uV at tt, 28 at slow, 55 at fast | hold, every corner |
| vrefh_droop | within 6.5 mV over 8.75 ms, the longest hold at 4 kHz | -1.1 mV at tt, -0.45 at slow, +3.5 at fast | hold, every corner |
| supply_ripple_held | at most 1.0 nA | 0.26 nA | hold, tt, 1 mV at 4 kHz with the references held |

Each row runs where the table below says. Rows that share a point share its run, so the 60- and
90-degree rows cost no run of their own. Each case with a changed condition runs only the
30-degree reading (`sensing = 1`), except the frequency errors, whose error grew with the applied
phase before the paths were exchanged, and which read all three. Cases that would disturb each
other, such as the two kinds of ripple or the two signs of frequency error, run apart.

| Run | Rows it carries |
|---|---|
| channel at 150 kHz, tt, slow and fast, readings at 30, 60 and 90 degrees, with the model | phase_typical, phase_corners, phase60_corners, phase90_corners, power (tt), model_agreement, model_nonlinearity, model_precision, model_ferr_sweep |
| channel at 4 kHz, tt, slow and fast, the same readings, with the model | phase_4k_corners, phase60_4k_corners, phase90_4k_corners, model_agreement_4k, model_precision_4k, model_ferr_sweep_4k |
| channel at 150 kHz, tt, ten mismatch samples, each with the 30 and 90-degree readings only (`phase2 = 90, sensing = 2`) | phase_mismatch, phase_mismatch_90 |
| channel at 150 kHz, tt, one run a case, 30 degrees only | phase_supply_ripple, phase_ibias_ripple, phase_own_paths, phase_restart_latency |
| channel at 4 kHz, tt, one run a case, 30 degrees only | phase_supply_ripple_4k, phase_ibias_ripple_4k, phase_wait_4k |
| channel at 150 and 4 kHz, tt, 1% fast and 1% slow, one run a case, readings at 30, 60 and 90 degrees | phase_ferr_plus, phase60_ferr_plus, phase90_ferr_plus and the same for minus, and for both at 4 kHz |
| search at every corner, at 150 kHz with the light modulated and at 4 kHz with it held and 5% of its modulation left | search_ripple, search_ripple_4k |
| search at slow, -20 and 85 C, mismatch samples | residual_dc (20 each), residual_ibias_low (10 each), residual_4k (10 each) |
| hold at every corner | vrefh_hold_step, vrefh_droop, supply_ripple_held (tt) |
| tia, buffer, mixer, noise, logic and flow | the TIA's, followers', mixers', noise, logic and flow rows |

Every channel run carries the reference reading and sensing readings at 30, 60 and 90 degrees,
except the cases with changed conditions other than the frequency error, which need only the
30-degree reading (`sensing = 1`), and the mismatch samples, which read 30 and 90 degrees. The channel and the
search run as commands (benches/channel.py and benches/deck.py), which merge the extracted cells'
parallel fingers before they simulate. The channel bench also records a VMID offset of +2.69 mV from
mid-supply at typical, and the final code and DAC current of the sensing reading (code 9 and
4.80 uA at typical).

The DAC's reference sink is a thick-oxide NMOS whose gate is sampled while HOLD is high, fed while
HOLD is low from an hv diode that carries a copy of IBIAS, and the TIA's reference VREFH is sampled
from VREF the same way. HOLD is low while the clocks idle and in the restart cycle before every
reading, so each reading holds levels sampled just before it. The readings therefore see neither
supply nor IBIAS ripple through the references at any excitation frequency (notes on holding the DAC
gate line and the DAC reference sink), and the held levels drift only over one reading. The copy chain adds mismatch: residual_dc, whose 5 uA now lies near the threshold between
codes 9 and 10 at slow, spreads wider than with the earlier sink, and stays within its limit.

The crossings of the ranges, each block's shortest bench once, are tabulated in Crossings of the ranges
(doc/), with what they found.

## Model, logic and flow

model/miclockin.sv is a timed real-number SystemVerilog model of the channel with sar_search
inside it. The channel bench (benches/channel.py) simulates the transistor channel at each corner,
then the model's block benches through the same corner's models and netlist: benches/model_frontend.sp
(TIA output at each code, transimpedance, closed-loop poles, VMID and the comparator filter),
benches/comparator.sp (offset), benches/mixer.sp (each mixer's time constant and offset) and
benches/model_follower.sp (follower gain and offset). It writes their figures to the model's
parameter file, runs the model's reading (benches/channel_model.sv, the channel bench's timing) in
Icarus, and prints the model's phase error against the transistors' (model_agreement_deg), its
largest error over 0 to 90 degrees (model_nonlinearity_deg), and the sigma of 24 readings at
100 nA peak with seeded noise drawn from that corner's .noise spectrum from 100 Hz to 1 MHz, with
the DAC at the reading's code 10 (model_precision_deg). At the run's own excitation frequency it
also sweeps 0 to 90 degrees with the LED driver 1% fast and 1% slow and prints the largest error
(model_ferr_sweep_deg). The model runs at the three corners and at a row's excitation frequency,
frequency error and restarts, not at the mismatch samples or the other changed conditions of the
project's own rows; its sweep without a frequency error runs at 150 kHz only.

A sigma from 24 readings is known to about 15% only. Since the DAC's reference sink is held, the
noise spectrum behind it overstates the readings' noise: .noise needs the references tracking, so it
counts the sink's copy chain, which the held gate keeps out of a reading. CI reads 0.253, 0.248 and
0.252 degree at 150 kHz (on the pending list) and 0.185, 0.181 and 0.184 at 4 kHz. The reading with
turned segments cancels a straight drift but no longer a quadratic one, which lets a little more
1/f noise in: the CI run of commit 9ab7406, before the turn, read 0.236, 0.202 and 0.270 at 150 kHz.
Before the sink was held, `make precision` with 96 readings a corner gave 0.154, 0.137 and 0.176
(commit 67e193f, outside CI); it was not rerun on this tree.

The logic is rtl/channel_logic.sv, sar_search on the strobe clock CLKS beside quadrature, the clock
sequencer, on a master clock at four times the excitation. Its ticks count the excitation cycles
from reset. A start seen on a tick begins, at the next cycle boundary, ten inverted cycles of
pre-roll and a reading (eight segments N N I I I I N N, the first, fourth, fifth and last turned a
tick late, with `reading` high), and after the reading the clocks run inverted until the next
start, which then begins a four-cycle lead-in and a reading. CLKI and CLKQ come straight from
flip-flops, and CLKQ is the copy of CLKI one tick later. RESTART, for the LED driver, is high while
the clocks are stopped and for one cycle two cycles before each reading. HOLD is high through each
pre-roll or lead-in, the reading and one cycle after it, except in that restart cycle.
benches/channel_logic.inc co-simulates the whole logic in the channel and search decks.

| Port | Direction | Function |
|---|---|---|
| clk | input | master clock, four ticks an excitation cycle, rising edges only |
| clks, cmp | input | search strobe and comparator decision |
| rst_n | input | asynchronous reset of both, released within the first tick after a cycle boundary |
| start | input | rising between two ticks, begins a pre-roll (clocks stopped) or a lead-in (clocks idle, or on the tick where a reading ends) |
| code[3:0], done | output | DAC code and end of the search |
| clki, clkq | output | demodulation clocks |
| reading | output | high for the 32 cycles of a reading |
| restart | output | to the LED driver: light held at its mean while high, modulation restarted at phase zero when it falls |
| hold | output | to the channel's HOLD pin: references held while high, through each pre-roll or lead-in, the reading and one cycle after it, and tracking while low, while stopped or idle and in each restart cycle |

The logic bench (benches/logic.sh) runs three testbenches in Icarus, two on the model with the
plan's design values (model/nominal.txt): a full search at 301 photodiode levels from 0 to 7.5 uA in
0.025 uA steps, each against the code that rounds, twelve resets in the middle of a search and
three codes held after done (benches/logic_model.sv), and 120 searches after a reset from unknown
inputs with a seeded random comparator and the sequencer beside them with random starts, counting
unknown outputs (benches/logic_reset.sv). Its strobes are 100 us apart, because at the channel's
50 us the comparator filter's 11.8 us pole still moves decisions within 0.06 uA of a threshold (see
the note on the logic bench's strobe settling). The third (benches/logic_quadrature.sv) checks every
output of the sequencer after every tick against the expected sequence, each segment's inversion
and turn included, and CLKQ against CLKI a tick earlier, and RESTART and HOLD likewise, in 25 directed cases (starts while stopped and idle at
each phase of a cycle, a start on the tick where a reading ends, starts ignored in the pre-roll, the
lead-in and the reading, resets in each mode) and 300 seeded random starts and resets. Its cases and failures add to the search's. flow/run.sh takes channel_logic through the
stock OpenROAD flow with the slow and fast Liberty, both clocks at 20 ns and asynchronous to each
other, and a 5% derate. It reads route violations, setup slack at slow and hold slack at fast from
the flow's reports, and the skew of CLKQ against CLKI at slow and fast from the final report's
timing on the extracted parasitics.

## Planted faults

Each is a patch in tests/faults/ that signoff applies to a copy of the tree. Its first lines say
that it is a deliberate test bug.

| Fault | Caught by |
|---|---|
| TIA feedback capacitor at a tenth of its value, in the schematic and the layout (tia_cf_tenth) | tia_stability |
| mixer filter resistors R_m in rhigh instead of rppd, in the schematic and the layout (mixer_rm_rhigh) | mixer_settling |
| a DAC unit's drain on another bit's line in the layout script (dac_array_swapped_drain) | LVS of signoff/dac.toml |
| a trial bit kept when the comparator drops it (sar_search_trial_kept) | logic_bench |
| the sequencer's segments two cycles long instead of four (quadrature_short_segments) | logic_bench |

The mixer fault also moves the model's figures. `make model-fault` runs the model at typical on a
copy of the tree with and without the patch, each copy with its own GDS. On commit 7f64280 it gave:

| Figure | Without the fault | With it |
|---|---|---|
| model phase error at 30 degrees | -0.0020 deg | 0.797 deg |
| model_nonlinearity_deg | 0.0039 deg | 1.52 deg |
| model_precision_deg | 0.236 deg | 0.367 deg |
| noise in the readings, rms | 1.84 nA | 7.60 nA |

With R_m in rhigh each mixer settles about five times slower, so a segment's discarded first cycle
no longer settles it, and R_m's own noise grows with its resistance.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IIN | input | photodiode cathode, the TIA's summing node |
| IBIAS | input | 10 uA, plus or minus 10%, sourced into an NMOS diode; every current in the block is a copy of it |
| CLKI, CLKQ | input | square demodulation clocks at the excitation frequency from the logic's sequencer; CLKQ is CLKI a quarter period later, inversions and turns included |
| CLKS | input | search strobe, 20 kHz with a 1 us high pulse, five pulses a search |
| HOLD | input | from the logic's sequencer: the TIA's reference and the DAC's reference sink held while high, tracking while low |
| D0 to D3 | input | DAC code from the logic's sar_search, through kit standard cells |
| CMP | output | comparator decision, held by the SR latch |
| OUTI, OUTQ | output | demodulated I and Q, for loads up to 10 pF. The follower phase margin is given with 10 pF on each output. A lighter load leaves less margin. |

## How a reading works

After power-up the logic runs five strobes of CLKS. Each falling edge sets the next trial bit,
and while CLKS is high the comparator judges the filtered TIA output against VMID. VREF sits
half an LSB of TIA output above VMID (a 0.25 uA unit into a 100 kOhm strip equal to Rf), so the
search rounds to the nearest code instead of truncating. The code then stays until the next reset.
The comparator's two-section filter leaves under 2.5 mV of the 150 kHz signal at a strobe.

The demodulation clocks start after the search, when the microcontroller raises start: the
sequencer runs ten inverted cycles of pre-roll and then the reading. Each mixer is a transmission
gate in series with its 50 kOhm filter resistor; it follows the TIA output while its clock is high
and holds while the clock is low. A reading is eight segments of four excitation cycles in the
order N N I I I I N N, where N has the clocks as they are and I has both inverted from the
segment's first cycle boundary. The first, fourth, fifth and last segments are also turned: both
clocks run a tick late, so that CLKI takes CLKQ's timing and CLKQ that of inverted CLKI. The phase
extraction averages each output over the last three whole cycles of every segment, and Q's windows
a quarter period after I's. In the plain segments the mean of the N windows minus that of the I
windows is proportional to A cos(phi - theta) on OUTI and to the matching sine on OUTQ; in the
turned segments OUTI carries the sine and OUTQ minus the cosine. I and Q are each the mean of their
two readings, and the phase is atan2 of Q and I. (The factor is not the 4/pi of an ideal
square-wave mixer, because a hold-type mixer tracks for half a period and holds, and settles for
only one cycle; the model's tests derive it from the mixer's RC.) The reported figure is the
sensing reading minus the reference reading, so the TIA's and filters' own lags drop out.

A few things make this work with only one cycle of settling in each segment:

- CLKQ must be CLKI delayed by exactly a quarter period, inversions and turns included. The Q
  filter then settles after each inversion as the I filter does, so the settling costs both about
  the same gain and rotation, which the atan2 and the reading difference remove.
- Both readings must follow inverted cycles (the clocks start inverted, and a four-cycle lead-in
  separates the readings), so that each reading starts alike.
- Each of I and Q is read through both paths, and its windows come a quarter period after the other
  estimate's in half the segments and a quarter period before them in the other half. A gain or
  time-constant mismatch between the paths, a skew of CLKQ and the turn of the light by a frequency
  error between the two windows therefore drop out to first order (note on I and Q read through
  both paths).
- On each output both estimates take two N and two I segments whose centres coincide, so a constant
  and a straight drift cancel. A quadratic drift no longer does, as it did in the earlier order
  N I I N I N N I, which lets a little more of the bias chain's 1/f noise into a reading.

The clocks must run for at least 10 cycles (67 us at 150 kHz) before the first reading starts,
because starting the mixers leaves a settling tail with the 14 us time constant of the DAC's gate
line. Between the search and a reading, the same 10 cycles serve.

IBIAS must be quiet at low frequencies, because the DAC current is a copy of it: its relative
noise reaches the input at up to 7.5 uA. In the benches IBIAS comes from a long PMOS mirror (W 16u
and L 16u a side, two devices in series), and the noise bench counts its noise with the block's.
IBIAS may lie 10% either side of 10 uA, and it may carry up to 10 nA peak of ripple at the
excitation frequency, which the DAC's gate line divides by about 40 before it reaches the input
(the datasheet's section on IBIAS tolerance and ripple gives the LSB and phase figures).

The supply may carry ripple at the excitation frequency from the LED driver. VMID and VREF are
decoupled to VSS behind two poles near 30 kHz, and the TIA's reference is held through the
readings, so 1 mV peak on VDD gives a phase error of 0.0052 degree at 150 kHz and 0.0175 at 4 kHz
at typical with the extracted signal path, one sensing reading each, against 0.0015 and 0.0047 for
the nominal channel (CI run of commit ec0427c).

## Using it

The project needs these tools on the machine: ngspice 45 with the XSPICE d_cosim model and OSDI,
Verilator 5, Icarus Verilog 13 (the model and the logic bench), OpenROAD-flow-scripts with its
ihp-sg13g2 platform under `$FLOW_HOME` (by default /opt/orfs/flow), the IHP SG13G2 PDK under
`$PDK_ROOT`, the KLayout Python module (the Makefile runs the layout scripts with `$PYTHON_EXE`, by
default /opt/eda/bin/python3), GNU make, g++, Python 3 with NumPy (the model's noise records), and
`signoff`, the project's sign-off command, which runs the kit's KLayout DRC deck and Magic and
netgen for extraction and LVS. signoff judges every bench against
the locked limits; the last line of `signoff run` gives the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

| Command | What it does |
|---|---|
| `make gds` | draws the five drawn blocks (TIA, mixer pair, follower pair, comparator and DAC unit array) into build/gds/ and their pictures into doc/ |
| `make channel` | builds the logic and the layouts and runs the whole channel once at typical with its three sensing readings and the model, printing the phase errors and the model's figures among others |
| `make channel-rows` | runs every row of the channel bench at typical, the project's own cases included, outside CI |
| `make flow` | takes channel_logic through the stock OpenROAD flow into build/flow/ and prints its violations, slacks and clock skews |
| `make model-fault` | runs the model at typical on two copies of the tree, one with the planted mixer fault, outside CI |
| `make datasheet-plots` | runs the benches behind the datasheet's transistor curves and draws them, outside CI (about an hour on two cores) |
| `make crossings` | runs each block's shortest bench once at every crossing of the ranges, outside CI (about 15 minutes on 8 cores) |
| `make reltol-check` | runs the channel at typical, slow and fast with reltol at 1e-6 instead of the deck's 1e-5, on a copy of the tree, outside CI |
| `make precision` | runs the model alone at typical, slow and fast with 96 noisy readings a corner instead of CI's 24, outside CI (about 20 minutes on three cores) |
| `make test` | builds everything from source, runs the logic's co-simulation test and the extraction's and model's tests, prints signoff/pending, then `signoff run` on every configuration in signoff/, side by side |

`.ci/run` installs what is missing and calls `make test`.

The channel deck runs at reltol 1e-5. With the drawn signal path, 1e-4 moved the phase error by up
to 0.012 degree at 150 kHz and 0.1 degree at 4 kHz, while 1e-5 agrees with 3e-6 within 0.0001 at
4 kHz (see the note on the channel deck's reltol). `make reltol-check` runs the channel at the three
corners at 1e-6 for a later change of the deck.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/miclockin.toml | models | every row of the specification on the whole channel, with the drawn leaves extracted |
| signoff/comparator.toml | analog | the comparator's DRC, LVS and offset on its extracted layout |
| signoff/dac.toml | analog | the DAC unit array's DRC, LVS and the search's residual on its extracted layout, and the planted layout fault |
| signoff/tia.toml | analog | the TIA's DRC, LVS and bandwidth on its extracted layout |
| signoff/mixer.toml | analog | the mixer pair's DRC, LVS and the channel's phase at typical with the extracted pair (one sensing reading, no model) |
| signoff/buffer.toml | analog | the follower pair's DRC, LVS and phase margin on its extracted layout |

| Bench | What it runs | CPU time, one thread |
|---|---|---|
| channel | a command (benches/channel.py): the transistor channel's search, a reference reading and sensing readings of 30, 60 and 90 degrees with the logic co-simulated, then the model's block benches, its reading at 30 degrees, its sweeps from 0 to 90 degrees without and with a 1% frequency error and 24 noisy readings at 100 nA; the drawn cells' parallel fingers merged | about 15 min a corner at 150 kHz and 11 min at 4 kHz with the model and three readings, 8 to 10 min for a frequency-error case, 5 min a mismatch sample and 3 to 4 min for the other cases with one sensing reading, with every core shared by the six configurations; 565 time points an excitation cycle at typical at 150 kHz and 714 at 4 kHz (CI run of commit ec0427c) |
| mixer | each mixer's time constant from a step with its clock high, and its offset when clocked | about 15 s |
| logic | a command (benches/logic.sh): the self-checking search bench on the model, the sequencer's bench and the reset test, in Icarus | about 1 min |
| flow | a command (flow/run.sh): channel_logic through the stock OpenROAD flow with slow and fast corners | about 1.5 min |
| search | a command (benches/deck.py) that runs the search deck on the whole front end with the drawn cells' parallel fingers merged: 20 mismatch samples at each temperature, and 10 at each with IBIAS 9 uA and 7.5 uA of photodiode DC (residual_ibias_low) | 40 to 80 s a sample with every core busy (CI run of commit 9ab7406); with the light held its steps follow the strobes, or the period where a residual modulation is left and the period is shorter |
| comparator | offset by bisection over fresh strobes, 30 mismatch samples at each temperature | 10 to 16 s a sample |
| tia | closed-loop bandwidth and loop gain by double injection | seconds |
| noise | .noise of the channel with the mixers held on, with each block's share and the precision estimate | seconds |
| buffer | loop gain of one follower | seconds |

## Layout

Each drawn block is one KLayout script in layout/, which places the kit's PCells one at a time and
draws its own wires. The GDS is built, never committed. Every block has its own configuration in
signoff/ with one row on its extracted layout, and signoff/miclockin.toml simulates all five from
their layouts.

| Block | Arrangement | Size |
|---|---|---|
| tia | input pair as eight units of two 8 um fingers in ABBA order between dummies; mirror load in ABBA beside the second stage; tail and second-stage sink as 36 fingers of 4 um in three rows of a common-centroid pattern with dummies, the bias diode's finger; Rf as eight straight rppd legs; Cf and Cc on MIM, Rz on rppd | 129.5 by 104.3 um |
| mixer | the I and Q mixers as one cell: each C_m as six MIM units of 66.5 um in a checkerboard of twelve, each R_m as four rppd segments interleaved I Q Q I Q I I Q between two dummies, switches and clock inverters mirrored about the axis | 420.4 by 152.7 um |
| buffer | the I and Q followers mirrored about the axis; each input pair as twelve 8 um single-finger units and each mirror load as sixteen, both in two common-centroid rows with dummies; tails as eight 4 um fingers | 114.2 by 58.9 um |
| comparator | input pair as a cross-quad of 1 um fingers with dummies at the row ends; latch, reset switches and output buffers mirrored about the axis; kit standard cells for the clock buffer, isolation buffers and SR latch | 17.1 by 24.6 um |
| dac_array | 32 unit positions and the reference diode's 30 fingers on the two colours of an 8 by 8 checkerboard, point-symmetric about its centre, inside a ring of dummies; every unit and finger is two W 0.4u L 8u devices in series | 99.6 by 32.8 um |

Every NMOS current source on the IBIAS line keeps the bias diode's 4 um finger, because the kit's
models give a wider finger more current at the same gate voltage (note on finger width and mirror
ratios), and no finger is wider than the models' 10 um. Magic writes each finger as a device of its
own; the channel's and search's commands merge parallel fingers before they simulate, which keeps
every extracted capacitance and halves their run time (note on parallel fingers merged).

![TIA layout](doc/tia_layout.png)

![mixer pair layout](doc/mixer_layout.png)

![follower pair layout](doc/buffer_layout.png)

![comparator layout](doc/comparator_layout.png)

![DAC unit array layout](doc/dac_array_layout.png)

## Files

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block: bias, tia, dac (drivers and switches) with its drawn leaf dac_array, comparator, mixer (the I and Q mixers), buffer (both followers), and the top, channel |
| layout/ | the KLayout scripts of the drawn blocks, each of which also writes its picture in doc/ |
| rtl/ | sar_search.sv, the clock sequencer quadrature.sv, their top channel_logic.sv, and the d_cosim wrappers sar_cosim.sv and channel_cosim.sv |
| model/ | the channel's real-number model, miclockin.sv, and the plan's design values that the logic bench runs on |
| flow/ | the OpenROAD flow's design configuration, constraints and driver script |
| benches/ | the ngspice decks that signoff runs, the search stimulus, the LED driver and the bias mirror that the channel and search decks share, the channel's command with the model's block benches, the command that runs the search deck, and the model's and logic's testbenches |
| extract/ | phase extraction, the noise summary and the merging of extracted fingers, which the benches call |
| signoff/ | the locked limits, the configurations (miclockin, and one for each drawn block: comparator, dac, tia, mixer, buffer) and the pending list |
| tests/ | the extraction's and the model's tests, the logic's co-simulation deck, test inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet with its curves and their scripts (doc/plots/), the design review, the crossings table, the layout pictures and a note on each design failure met so far |
