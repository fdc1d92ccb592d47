# miclockin datasheet

miclockin is the receive channel of a lock-in phase-fluorometric dissolved-oxygen interface in IHP
SG13G2, built on the kit's 1.2 V sg13_lv devices. The photodiode's current enters a
transimpedance amplifier (TIA) whose DC part is cancelled at the input by a 4-bit current DAC
(0.5 uA LSB, 0 to 7.5 uA). A four-step search sets the DAC code with one comparator. Two
hold-type mixers demodulate the TIA output with square I and Q clocks, and two followers drive the
I and Q outputs. The microcontroller takes atan2(Q, I) of a sensing reading minus that of a
0-degree reference reading, and the difference holds within 0.5 degree over process, 1.08 to
1.32 V and -20 to 85 C, at any excitation frequency from 4 to 150 kHz.

The block sits beside the probe's LED driver and the microcontroller. The integrator supplies the
bias current, a master clock at four times the excitation frequency, the search strobes, a reset
and a start, and reads OUTI and OUTQ with an ADC. The logic makes the I and Q clocks and the
search code from these, and gives the LED driver a RESTART signal, which holds the light at its
mean during the search and restarts the modulation before each reading. With the restart, and with
I and Q each read through both paths within a reading, a frequency error of 1% either way between
the LED driver and the master clock moves the phase by a few hundredths of a degree at any applied
phase from 0 to 90 degrees.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one analog supply; 200 uW at 1.2 V while measuring |
| IIN | input | held at VREF, about VDD/2 + 25 mV | photodiode cathode, the TIA's summing node; up to 10 pF of photodiode, 0 to 7.5 uA DC |
| IBIAS | input | sinks 10 uA, plus or minus 10%, into an NMOS diode | bias current; every current in the block is a copy of it |
| CLKI, CLKQ | input | CMOS, 0 to VDD | square demodulation clocks at the excitation frequency |
| CLKS | input | CMOS, 0 to VDD | search strobe |
| HOLD | input | CMOS, 0 to VDD | high through each reading: the TIA's reference and the DAC's reference sink are held on capacitors; low during the search, while the clocks idle and in each restart cycle, when they track |
| D0 to D3 | input | CMOS, 0 to VDD | DAC code from sar_search |
| CMP | output | CMOS, 0 to VDD | comparator decision, held by an SR latch between strobes |
| OUTI, OUTQ | output | near VDD/2, within about 0.1 V of it | demodulated I and Q, for loads up to 10 pF. The follower phase margin is given with 10 pF on each output. A lighter load leaves less margin. |

The logic channel_logic (rtl/channel_logic.sv) is delivered as synthesisable SystemVerilog. It
holds the search sar_search, between CMP and D0 to D3, and the clock sequencer quadrature, which
makes CLKI and CLKQ from the master clock:

| Port of channel_logic | Direction | Function |
|---|---|---|
| clk | input | master clock at four times the excitation frequency (600 kHz at 150 kHz); rising edges only |
| clks | input | CLKS; the search acts on its falling edge |
| rst_n | input | asserted low, clears the code and done and stops the clocks; release it just after a rising edge of clk |
| start | input | a rising edge begins ten inverted cycles of pre-roll and a reading when the clocks are stopped, or a four-cycle lead-in and a reading when they idle; it counts on the tick where a reading ends and is ignored during a pre-roll, lead-in or reading |
| cmp | input | CMP |
| code[3:0] | output | D3 to D0, through kit buffers |
| done | output | high once the fifth falling edge has decided bit 0 |
| clki, clkq | output | CLKI and CLKQ, straight from flip-flops of clk, through kit buffers |
| reading | output | high for the 32 cycles of a reading |
| restart | output | to the LED driver: high while stopped and for one cycle two cycles before each reading, falling on a cycle boundary; while it is high the driver holds its light at the mean, and when it falls the modulation starts at phase zero |
| hold | output | HOLD, through a kit buffer: high through each pre-roll or lead-in, the reading and one cycle after it; low after reset, while the clocks idle and in each restart cycle |

## A reading

A measurement is a search followed by a reference reading and a sensing reading. A reading is
eight segments of four cycles at every excitation frequency, so its clock part scales with the
period T, while the search keeps its own 20 kHz strobes. The table gives the times of the
characterisation benches at 150, 20 and 4 kHz.

| Step | 150 kHz (T = 6.67 us) | 20 kHz (T = 50 us) | 4 kHz (T = 250 us) | What happens |
|---|---|---|---|---|
| reset | until 20 us | until 10 ns | until 10 ns | rst_n low, released just after a cycle boundary; the code is 0, RESTART high, HOLD low |
| search | strobes at 30, 80, 130, 180 and 230 us | the same | the same | each falling edge of CLKS sets the next trial bit, the light held at its mean; the code is final at 231 us |
| pre-roll | 36 T to 46 T (240 to 307 us) | 5 T to 15 T (0.25 to 0.75 ms) | 1 T to 11 T (0.25 to 2.75 ms) | begun by a start half a tick before the first cycle boundary after 240 us: both clocks inverted, the light modulated from phase zero, HOLD high, and in the eighth cycle RESTART high and HOLD low |
| reference reading | 46 T to 78 T (0.31 to 0.52 ms) | 15 T to 47 T (0.75 to 2.35 ms) | 11 T to 43 T (2.75 to 10.75 ms) | eight segments of four cycles, normal (N) or with both clocks inverted (I), in the order N N I I I I N N, the first, fourth, fifth and last turned a quarter period late |
| lead-in | 78 T to 82 T | 47 T to 51 T | 43 T to 47 T | begun by a start half a tick before the reading ends; RESTART high and HOLD low in its second cycle, when the LED driver moves to the sensing path and the references are sampled afresh |
| sensing reading | 82 T to 114 T (0.55 to 0.76 ms) | 51 T to 83 T (2.55 to 4.15 ms) | 47 T to 79 T (11.75 to 19.75 ms) | the same eight segments |
| further readings | each 36 T after the last | the same | the same | the characterisation's sensing readings at 60 and 90 degrees, each with its own start and lead-in |

Every reading begins exactly two cycles after RESTART falls, and the light's modulation restarts
from phase zero on that edge, so every reading sees the light with the same phase history.

The sequencer switches an inversion or a turn exactly at its segment's first cycle boundary. CLKQ
is CLKI delayed by one tick, a quarter period, inversions and turns included, so that the Q filter
settles after each change as the I filter does. In a turned segment both clocks run a tick late, so
OUTI demodulates with CLKQ's timing and carries Q, and OUTQ, with inverted CLKI's timing, carries
minus I. The ADC averages each output over the last three whole cycles of each segment, Q's windows
a quarter period after I's. In the plain segments the mean of the N windows minus the mean of the I
windows gives dI on OUTI and dQ on OUTQ; in the turned segments the same difference gives dQ on
OUTI and minus dI on OUTQ. A reading's I and Q are the means of their two differences, and its
phase is atan2(Q, I). The reported phase is the sensing reading's minus the reference reading's, so
the TIA's and filters' own lags and every static offset drop out, and the two paths' gains and time
constants enter I and Q alike. At 400 nA peak the difference has an amplitude of about 47 mV.

| Output | Segments averaged, + added and - subtracted | Gives |
|---|---|---|
| OUTI | 2 +, 3 -, 6 -, 7 + | I |
| OUTI | 1 +, 4 -, 5 -, 8 + | Q |
| OUTQ | 2 +, 3 -, 6 -, 7 + | Q |
| OUTQ | 1 -, 4 +, 5 +, 8 - | I |

Each line's windows have one centre, so a constant and a straight drift of either output drop out.

If the two light paths differ in DC level, the sensing reading gets a search of its own: a reset
from three to two cycles before a second set of five strobes that ends 14 cycles before the
sensing reading. The reset stops the clocks too, so the sensing reading's start comes ten cycles
early and gives it a pre-roll of its own (the phase_own_paths row).

## Bias, clocks and supply

- **IBIAS** is 10 uA, within plus or minus 10% (9 to 11 uA), sunk by the block's NMOS diode
  (W 16 um, L 8 um). The DAC current is a copy of it, so the LSB scales with it (table below).
  IBIAS must be quiet at low frequencies, because a relative noise of IBIAS reaches the input at
  up to 7.5 uA. The characterisation uses a PMOS mirror of W 16 um and L 16 um a side
  (two 8 um devices in series), whose share of the input noise at 100 kHz is 0.11 pA/rtHz. A source
  with more 1/f noise than that raises the precision figure below in proportion to its share
  between a few hundred hertz and 20 kHz while the references track (during the search). The DAC's
  reference sink is a thick-oxide NMOS whose gate is sampled with VREF while HOLD is high, so during
  the readings neither IBIAS ripple nor the noise of the bias chain reaches the DAC, at any
  excitation frequency. Ripple at the excitation frequency is tolerated up to 10 nA peak (0.1% of
  IBIAS), as described below.
- **CLKI and CLKQ** come from the logic's sequencer, straight from two flip-flops of the master
  clock, through kit buffers (sg13g2_buf_1 in the channel bench). The LED driver may run from its
  own oscillator, within 1% of the excitation frequency, as long as it restarts its modulation at
  phase zero when RESTART falls (see The LED driver).
- **Skew of CLKQ against CLKI** at the pins turns the Q demodulation against the I demodulation.
  Because each of I and Q is read with both clocks, a skew drops out to first order. The channel
  bench at typical and 150 kHz with CLKQ late by 2, 5, 10 and 20 ns (`signoff sim` of the channel
  bench with `--at qskew=...` through a scratch configuration without the project's rows, commit
  806756f) moved the errors as follows:

  | CLKQ late by | 30 deg error | 60 deg error | 90 deg error |
  |---|---|---|---|
  | 0 | 0.0048 | -0.0021 | -0.0086 |
  | 2 ns | 0.0039 | -0.0039 | -0.0112 |
  | 5 ns | 0.0024 | -0.0069 | -0.0140 |
  | 10 ns | 0.0019 | -0.0102 | -0.0188 |
  | 20 ns | -0.0014 | -0.0190 | -0.0296 |

  That is about 0.001 degree a nanosecond at 90 degrees, so 20 ns of lag keeps the 90-degree
  reading within 0.03 degree of its value with no skew; larger skews were not run. The reading
  before the paths were exchanged tolerated 1.9 ns for 0.1 degree. The stock flow's routing of
  channel_logic gives CLKQ 12 ps ahead of CLKI at slow and 5 ps ahead at fast (the flow bench).
- **CLKS** gives five 1 us pulses 50 us apart for each search and stays low while reading. The
  comparator's input filter needs the 49 us between a trial and its strobe.
- **VDD** may carry ripple at the excitation frequency from the LED driver, which neither the clock
  inversion nor the reading difference removes. VMID and VREF are decoupled to VSS behind two poles
  near 30 kHz, which is enough at 150 kHz. At lower frequencies the TIA's reference is sampled:
  while HOLD is high a transmission gate is open between VREF and VREFH, and the TIA's
  non-inverting input keeps VREF's level on 25 pF to VSS. HOLD is low while the clocks idle and in
  each restart cycle, so each reading samples its levels afresh and holds them for at most 35
  cycles (8.75 ms at 4 kHz). The held level drifts by up to 3.5 mV in that time and steps by tens of
  microvolts when the switch opens (rows vrefh_droop and vrefh_hold_step); the segment order removes
  a straight drift. No limit remains on the wait between readings: a run with 8 idle cycles (2 ms)
  between the reference and the sensing reading at 4 kHz reads its phase as a run without (row
  phase_wait_4k).

### The LED driver

RESTART tells the LED driver when to hold and when to restart its light. While RESTART is high the
driver holds its light at the mean of its modulation. That covers the search, so the comparator
judges the photodiode's DC alone at every excitation frequency (see the note on the search below
20 kHz), and one whole excitation cycle before each reading, in which the driver also moves to the
next light path. When RESTART falls, on a master-clock edge at a cycle boundary, the driver starts
its modulation at phase zero, rising through the mean, two cycles before the reading begins.

The restart is the frequency-error calibration of the reference interface. The driver may run from
its own oscillator, up to 1% off the excitation frequency of the master clock. The error then turns
the light against the demodulation by 3.6 degrees a cycle at 1%, but every reading sees the same
turn from the same start, and it drops out of the difference. Without the restart the two readings
would see the light 36 cycles apart, 130 degrees at 1%. What the restart leaves is the turn between
an I window and its Q window, e times 90 degrees, which would grow with the applied phase; reading
I and Q through both paths takes it out. With 1% fast or slow the channel reads its 30, 60 and
90-degree phases within 0.032 degree at 150 and 4 kHz at typical (rows phase_ferr_plus,
phase60_ferr_plus, phase90_ferr_plus and their slow and 4 kHz twins), and the model's largest error
over 0 to 90 degrees at every corner is 0.033 degree or less (rows model_ferr_sweep and
model_ferr_sweep_4k). The tolerated frequency error is therefore 1% either way; larger errors were
not run. The duty on the driver is its mean current from reset until the first pre-roll, about
250 us, and one cycle at every reading.

The driver must meet three more conditions, each from runs at typical, the rows' in the CI run named
under Performance and the others through a scratch configuration without the project's rows
(commit 806756f, whose reading is the same):

- **Restart latency.** The modulation may start a fixed time after RESTART falls: 100 ns on every
  reading read 0.0007 degree at 150 kHz against 0.0015 without (row phase_restart_latency). A
  latency that changes between the reference and the sensing reading is a phase shift of the light:
  2 ns more on the sensing path moved the reading by 0.108 degree, 0.054 degree a nanosecond at
  150 kHz, which is 360 degrees times fexc. For 0.1 degree the latency may vary by 1.8 ns at 150 kHz and by 69 ns at
  4 kHz, so the driver must take RESTART on the master clock's edge or hold its latency that steady.
- **Residual modulation while held.** The search tolerates what the driver leaves of its modulation
  while RESTART is high up to 6% of the AC amplitude at 4 kHz: 5% left puts 1.91, 2.05 and 1.76 mV
  on the comparator at typical, slow and fast, against the 2.5 mV of search_ripple_4k, and 10%
  puts 3.82 mV at typical.
- **Third harmonic.** Square-wave demodulation reads odd harmonics of the light. With the third
  harmonic lagging three times the fundamental, as a delay in the film gives it, 0.5% and 1% of it
  moved the 60-degree reading by +0.110 and +0.221 degree at 150 kHz and by -0.427 and -0.855 at
  4 kHz, where the mixers track and hold, so the held half of each cycle carries the harmonic at
  full weight. For 0.1 degree at 60 degrees the driver may give 0.45% of third harmonic at 150 kHz
  and 0.11% at 4 kHz. The 90-degree reading moved by less than 0.001 degree at both.

### IBIAS tolerance and ripple

The DAC's LSB follows IBIAS and the corner. The table gives the full-scale current over the final
code, from the search bench with 7.5 uA of photodiode DC at each corner (`signoff sim` with
`--at ipd=7.5e-6 --at ibias=9e-6,1e-5,1.1e-5` through a scratch configuration holding only these
runs, commit 0591cac).

| Corner | LSB at IBIAS 9 uA | 10 uA | 11 uA |
|---|---|---|---|
| slow, 1.08 V, -20 C | 0.453 uA | 0.501 uA | 0.549 uA |
| slow, 1.08 V, 85 C | 0.455 uA | 0.499 uA | 0.536 uA |
| typical, 1.2 V, 27 C | 0.472 uA | 0.521 uA | 0.570 uA |
| fast, 1.32 V, 85 C | 0.486 uA | 0.537 uA | 0.587 uA |

These figures come from the sink of two lv devices in series. The held thick-oxide sink that
replaced it runs the DAC about 2% higher: full code gives 6.91 uA at slow, -20 C and IBIAS 9 uA
against 6.82 uA before (note on holding the DAC reference sink). The nominal LSB is 0.52 uA at
typical, and it is lowest at slow. With IBIAS 10% low at slow,
full code gives 6.80 uA, and the search at 7.5 uA leaves 0.70 uA at -20 C and 0.68 uA at 85 C on
average, 0.78 uA at mean plus three sigma of ten mismatch samples (row residual_ibias_low, against
the specification's 1.0 uA, `signoff sim signoff/miclockin.toml search`, commit 0591cac). At
nominal IBIAS 5 uA now lies near the middle of code 10 at slow, and the same run gives -0.07 to
+0.06 uA for residual_dc. With IBIAS 10% high the search at 7.5 uA ends at code 13 or 14 with
0.2 uA or less left.

IBIAS ripple at the excitation frequency passes the reading difference like supply ripple. The
DAC's gate line divides it by about 40 at 150 kHz. With 10 nA peak at 150 kHz and 100 nA peak
of signal, the phase at typical moves by -0.010 degree when the ripple is 45 degrees from the
excitation and by 0.032 degree at 135 degrees (channel bench, `--at ibias_ripple=1e-8 --at amp=1e-7`,
with and without `--at ibias_ripple_phase=135`, against 0.0026 degree without ripple, through a
scratch configuration without the project's rows, commit 0591cac). The largest move over all
ripple phases is therefore 0.034 degree for 10 nA. Taking the move as proportional to the ripple,
about 15 nA peak keeps it within 0.05 degree at any phase. Those runs came before the reference
sink was held. With the held sink the ripple reaches the DAC only while the references track, at
any frequency: during the search, while the clocks idle and in each restart cycle. Every sample
falls on a cycle boundary, so a ripple at the excitation frequency is held at one phase in every
reading. The rows phase_ibias_ripple (150 kHz) and phase_ibias_ripple_4k (4 kHz), each 10 nA peak
at 45 degrees with 100 nA of signal, read -0.0012 and 0.0036 degree in the CI run named under
Performance, and the hold bench puts 0.004 nA of the 10 nA at the TIA output at 4 kHz (note on
holding the DAC reference sink). After idle cycles the sink's sample steps from its tracked level
four cycles before the reading, and at 150 kHz the gate line's 14 us settling still reaches the
reading: with 8 idle cycles the same 10 nA case read -0.0137 degree (channel bench, scratch
configuration, commit 8c261ae; note on when the references are sampled). The tolerated IBIAS ripple
is therefore 10 nA peak at every excitation frequency, with the phase moved by 0.014 degree or
less.

## Excitation from 4 to 150 kHz

Nothing in the channel is tuned to the excitation: the master clock sets the frequency, and a
reading keeps its eight segments of four cycles. What changes with frequency is how the hold-type
mixers see the signal. R_m C_m is 2 us, so at 150 kHz a mixer averages the TIA output over a good
part of each 3.3 us half cycle, while at 4 kHz it follows the TIA output within each 125 us half
cycle and then holds its last value. Over a whole cycle the I output then averages to
A (cos(phi)/pi + sin(phi)/2) for a TIA output of A sin(wt - phi), and Q to the same a quarter
period on. That is the ideal lock-in's vector turned by a fixed 57.5 degrees and scaled by 0.93, the
same for every reading, so the reading difference holds it, as the 4 kHz rows show. Two things
follow for the user.

- The outputs carry the signal itself at 4 kHz: within each cycle OUTI and OUTQ swing by up to the
  TIA output's peak (40 mV at 400 nA) before they hold. The ADC must average whole cycles, by
  integration or by many samples a cycle, as the characterisation's windows do.
- The held half of each cycle carries one sample of the TIA output's noise in the mixer's
  bandwidth, 1/(4 R_m C_m) or 125 kHz, where at 150 kHz R_m C_m averages it. Broadband noise
  therefore folds into the readings at low frequencies, and the precision at 4 kHz is set by the
  white noise up to about 125 kHz as well as by the noise near 4 kHz (row model_precision_4k).

In the CI run named under Performance the channel at 4 kHz reads its 30-, 60- and 90-degree phases
within 0.018 degree at every corner, and the model agrees with it within 0.0065 degree. With the
LED driver 1% fast or slow the errors at 30, 60 and 90 degrees stay within 0.032 degree at 150 and
4 kHz (the frequency-error rows). The same 1% at 150 kHz without the restarts moves the phase by
-130.4 degree, as the plot below shows cycle by cycle (a run with the earlier reading order).

![Phase with a frequency error](ferr_phase.png)

The model's phase error and precision from 4 to 150 kHz, with its parameters from each corner's
block runs and the transistor points of an earlier CI run, with the signal path as schematics
(named below the pictures):

![Model phase error against frequency](frequency_phase.png)

![Model precision against frequency](frequency_precision.png)

## Performance

| Configuration | Row | Limit | Figure | View | Bench |
|---|---|---|---|---|---|
| miclockin | phase_typical | -0.3 to 0.3 deg | 0.001525 (tt) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase_corners | -0.5 to 0.5 deg | 0.001525 (tt); 0.001122 (slow); -0.000471 (fast) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | residual_dc | -1 to 1 uA | -0.4428 (slow temp=-20, 3sigma of 20 samples); 0.3651 (slow temp=-20, 3sigma of 20 samples); -0.6645 (slow temp=85, 3sigma of 20 samples); 0.8251 (slow temp=85, 3sigma of 20 samples) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | search |
| miclockin | comparator_offset | -30 to 30 mV | -8.472 (slow temp=-20, 3sigma of 30 samples); 11.94 (slow temp=-20, 3sigma of 30 samples); -9.234 (slow temp=85, 3sigma of 30 samples); 13.1 (slow temp=85, 3sigma of 30 samples) | extracted comparator | comparator |
| miclockin | tia_bandwidth | at least 1 MHz | 1.818 (tt); 1.463 (slow); 2.198 (fast) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | tia |
| miclockin | tia_stability | at least 45 deg | 64.92 (tt); 70.83 (slow); 58.27 (fast) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | tia |
| miclockin | buffer_stability | at least 45 deg | 78.42 (tt); 77.96 (slow); 79.14 (fast) | extracted mixers and followers, schematic bias; 10 pF on each output | buffer |
| miclockin | input_noise | at most 1.5 pA/rtHz | 1.276 (tt temp=85) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias; .noise estimate | noise |
| miclockin | power | at most 600 uW | 200.1 (tt) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | model_agreement | at most 0.15 deg | 0.000471 (tt); 0.003067 (slow); 0.001259 (fast) | model against the channel bench's transistors | channel |
| miclockin | model_nonlinearity, stretch | at most 0.3 deg | 0.004694 (tt); 0.01182 (slow); 0.0014 (fast) | model | channel |
| miclockin | model_precision, stretch | at most 0.2 deg | 0.2527 (tt); 0.2476 (slow); 0.2521 (fast) | model | channel |
| miclockin | logic_bench | at most 0 count | 0 (tt) | RTL in Icarus, on the model | logic |
| miclockin | logic_reset | at most 0 count | 0 (tt) | RTL in Icarus, on the model | logic |
| miclockin | flow_violations | at most 0 count | 0 (tt) | routed layout from the stock flow | flow |
| miclockin | flow_setup_slack | at least 0 ns | 5.202 (tt) | routed layout from the stock flow | flow |
| miclockin | flow_hold_slack | at least 0 ns | 0.1479 (tt) | routed layout from the stock flow | flow |
| miclockin | phase_4k_corners | -0.5 to 0.5 deg | 0.004688 (tt fexc=4000.0); 0.006479 (slow fexc=4000.0); 0.000236 (fast fexc=4000.0) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase60_4k_corners | -0.5 to 0.5 deg | 0.01384 (tt fexc=4000.0); 0.01804 (slow fexc=4000.0); 0.004707 (fast fexc=4000.0) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase90_4k_corners | -0.5 to 0.5 deg | 0.004643 (tt fexc=4000.0); 0.003516 (slow fexc=4000.0); -0.003628 (fast fexc=4000.0) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | model_agreement_4k | at most 0.15 deg | 0.004697 (tt fexc=4000.0); 0.006487 (slow fexc=4000.0); 0.000247 (fast fexc=4000.0) | model against the channel bench's transistors | channel |
| miclockin | model_precision_4k, stretch | at most 0.2 deg | 0.1849 (tt fexc=4000.0); 0.1814 (slow fexc=4000.0); 0.1844 (fast fexc=4000.0) | model | channel |
| miclockin | model_ferr_sweep | -0.5 to 0.5 deg | 0.01363 (tt); 0.03248 (slow); 0.01179 (fast) | model | channel |
| miclockin | model_ferr_sweep_4k | -0.5 to 0.5 deg | 0.02907 (tt fexc=4000.0); 0.02887 (slow fexc=4000.0); 0.02923 (fast fexc=4000.0) | model | channel |
| miclockin | phase_mismatch | -0.5 to 0.5 deg | -0.007379 (tt phase2=90 sensing=2, 3sigma of 10 samples); 0.01072 (tt phase2=90 sensing=2, 3sigma of 10 samples) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase_mismatch_90 | -0.5 to 0.5 deg | -0.02318 (tt phase2=90 sensing=2, 3sigma of 10 samples); -0.002731 (tt phase2=90 sensing=2, 3sigma of 10 samples) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase_supply_ripple | -0.1 to 0.1 deg | 0.005214 (tt ripple=0.001 sensing=1) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase_ibias_ripple | -0.05 to 0.05 deg | -0.001165 (tt amp=1e-07 ibias_ripple=1e-08 sensing=1) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase_own_paths | -0.5 to 0.5 deg | -0.008232 (tt amp_ref=2.5e-07 ipd_ref=2.5e-06 paths=1 sensing=1) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase_restart_latency | -0.05 to 0.05 deg | 0.000738 (tt latency=1e-07 sensing=1) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase_ferr_plus | -0.5 to 0.5 deg | 0.009826 (tt ferr=0.01) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase60_ferr_plus | -0.5 to 0.5 deg | 0.003786 (tt ferr=0.01) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase90_ferr_plus | -0.5 to 0.5 deg | -0.01103 (tt ferr=0.01) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase_ferr_minus | -0.5 to 0.5 deg | -0.01035 (tt ferr=-0.01) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase60_ferr_minus | -0.5 to 0.5 deg | -0.01635 (tt ferr=-0.01) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase90_ferr_minus | -0.5 to 0.5 deg | -0.006077 (tt ferr=-0.01) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase_supply_ripple_4k | -0.1 to 0.1 deg | 0.01749 (tt fexc=4000.0 ripple=0.001 sensing=1) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase_ibias_ripple_4k | -0.05 to 0.05 deg | 0.00358 (tt amp=1e-07 fexc=4000.0 ibias_ripple=1e-08 sensing=1) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase_wait_4k | -0.3 to 0.3 deg | 0.004618 (tt fexc=4000.0 sensing=1 wait=8) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase_ferr_plus_4k | -0.5 to 0.5 deg | 0.006994 (tt ferr=0.01 fexc=4000.0) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase60_ferr_plus_4k | -0.5 to 0.5 deg | 0.00717 (tt ferr=0.01 fexc=4000.0) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase90_ferr_plus_4k | -0.5 to 0.5 deg | -0.005186 (tt ferr=0.01 fexc=4000.0) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase_ferr_minus_4k | -0.5 to 0.5 deg | -0.01172 (tt ferr=-0.01 fexc=4000.0) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase60_ferr_minus_4k | -0.5 to 0.5 deg | -0.02397 (tt ferr=-0.01 fexc=4000.0) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase90_ferr_minus_4k | -0.5 to 0.5 deg | -0.03107 (tt ferr=-0.01 fexc=4000.0) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase60_corners | -0.5 to 0.5 deg | -0.005737 (tt); -0.008784 (slow); -0.003702 (fast) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | phase90_corners | -0.5 to 0.5 deg | -0.01228 (tt); -0.01858 (slow); -0.009354 (fast) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | channel |
| miclockin | tia_bandwidth_slow_hot | at least 1 MHz | 1.455 (slow temp=85) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | tia |
| miclockin | search_ripple | at most 2.5 mV | 1.797 (tt held=0); 1.444 (slow held=0); 2.267 (fast held=0) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | search |
| miclockin | search_ripple_4k | at most 2.5 mV | 1.908 (tt fexc=4000.0 residual=0.05); 2.045 (slow fexc=4000.0 residual=0.05); 1.762 (fast fexc=4000.0 residual=0.05) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | search |
| miclockin | residual_ibias_low | -1 to 1 uA | 0.3816 (slow ibias=9e-06 ipd=7.5e-06 temp=-20, 3sigma of 10 samples); 0.7698 (slow ibias=9e-06 ipd=7.5e-06 temp=-20, 3sigma of 10 samples); 0.3127 (slow ibias=9e-06 ipd=7.5e-06 temp=85, 3sigma of 10 samples); 0.6149 (slow ibias=9e-06 ipd=7.5e-06 temp=85, 3sigma of 10 samples) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | search |
| miclockin | residual_4k | -1 to 1 uA | -0.5566 (slow fexc=4000.0 temp=-20, 3sigma of 10 samples); 0.5468 (slow fexc=4000.0 temp=-20, 3sigma of 10 samples); -0.599 (slow fexc=4000.0 temp=85, 3sigma of 10 samples); 0.8904 (slow fexc=4000.0 temp=85, 3sigma of 10 samples) | extracted TIA, mixers, followers, comparator and DAC array, schematic bias | search |
| miclockin | mixer_settling | at most 3 us | 2.057 (tt); 2.496 (slow); 1.685 (fast) | extracted mixers and followers, schematic bias | mixer |
| miclockin | vrefh_hold_step | -500 to 500 uV | 37.3 (tt); 28.2 (slow); 54.7 (fast) | extracted TIA and DAC array, schematic bias | hold |
| miclockin | vrefh_droop | -6500 to 6500 uV | -1092 (tt); -451.5 (slow); 3505 (fast) | extracted TIA and DAC array, schematic bias | hold |
| miclockin | supply_ripple_held | at most 1 nA | 0.2633 (tt) | extracted TIA and DAC array, schematic bias | hold |
| comparator | comparator_offset_extracted | -30 to 30 mV | -8.472 (slow temp=-20, 3sigma of 30 samples); 11.94 (slow temp=-20, 3sigma of 30 samples); -9.234 (slow temp=85, 3sigma of 30 samples); 13.1 (slow temp=85, 3sigma of 30 samples) | extracted comparator | comparator |
| dac | residual_dc_extracted | -1 to 1 uA | -0.3696 (slow temp=-20, 3sigma of 20 samples); 0.2334 (slow temp=-20, 3sigma of 20 samples); -0.6365 (slow temp=85, 3sigma of 20 samples); 0.8944 (slow temp=85, 3sigma of 20 samples) | extracted DAC array, schematic elsewhere | search |
| tia | tia_bandwidth_extracted | at least 1 MHz | 1.818 (tt); 1.462 (slow); 2.203 (fast) | extracted TIA, schematic elsewhere | tia |
| mixer | phase_typical_extracted | -0.3 to 0.3 deg | 0.002511 (tt) | extracted mixers, schematic elsewhere | channel |
| buffer | buffer_stability_extracted | at least 45 deg | 78.43 (tt); 77.96 (slow); 79.14 (fast) | extracted followers, schematic elsewhere; 10 pF on each output | buffer |

The table is written by doc/datasheet_table.py from the values that `signoff run` left in
build/signoff/ for each configuration. The run is `.ci/run` on a clean clone of commit ec0427c, which
took 38 minutes on 8 cores and ended SIGNOFF PASS for all six configurations (miclockin,
comparator, dac, tia, mixer and buffer), with the five planted faults caught. A figure "3sigma of
N samples" is the mean minus and plus three sigma of N fixed-seed mismatch samples. "Extracted TIA,
mixers, followers, comparator and DAC array" means that the five drawn blocks are their extracted
layouts (capacitance only) and the bias block and the wiring between the blocks are schematics
with estimated wire loads; the configuration of one drawn block simulates that block alone from
its layout. Model rows take the model's parameters from block runs of that corner.

The stretch rows, model_nonlinearity, model_precision and model_precision_4k, are printed and gate nothing. Rows
that are not met or not yet built stand in signoff/pending, which reads:

| Key | Reason |
|---|---|
| model_precision | stretch row, unmet at every corner: sigma 0.253 deg at tt, 0.248 at slow and 0.252 at fast against 0.2 from CI's 24 seeded readings at 100 nA peak and 150 kHz (clean-clone CI run of commit ec0427c); the .noise spectrum behind it is taken with HOLD low, because a held node has no operating point in .noise, so it counts the noise of the DAC reference's copy chain, which the held sink gate freezes during the readings, and it overstates; the reading with turned segments no longer cancels a quadratic drift, and before it CI read 0.236, 0.202 and 0.270 (clean-clone CI run of commit 9ab7406); before the held sink CI read 0.172, 0.149 and 0.2006 (clean-clone CI run of commit fdb64e6) |
| channel_area | the plan's area budget of 0.25 mm2 for the assembled block is not met by estimate: 0.088 mm2 drawn (TIA, mixer pair, follower pair, comparator, DAC array, signoff's area figures) and about 0.21 mm2 for the undrawn bias block and comparator filter, most of it MIM, so about 0.30 mm2 side by side or 0.26 mm2 with the MIM over the transistor blocks; no row of the specification limits the area, and the bias block and the assembly are still to be drawn |
| input_noise_extracted | not built yet: the bias block is not drawn, so there is no extracted bias block for the noise estimate to judge; the schematic channel meets input_noise |
| phase_assembled_extracted | not built yet: the channel is not assembled as one drawn cell, so there is no extracted channel to judge; the channel with its five drawn leaves extracted meets phase_typical |

Every binding row is met. The precision row reads over 0.2 degree at every corner since the DAC's
reference sink is held. Its .noise spectrum has to be taken with the references tracking, since a
held node has no operating point in .noise, so it counts the noise of the sink's copy chain, which
the held gate keeps out of the readings: the estimate overstates the readings' noise. The turned
segments cost some of it too, because a reading that reads I and Q through both paths cancels a
straight drift but not a quadratic one (note on I and Q read through both paths); the reading before
them read 0.236, 0.202 and 0.270 (CI run of commit 9ab7406). Before the sink was held, CI read
0.172, 0.149 and 0.2006 degree at tt, slow and fast (commit fdb64e6), and 96 readings a corner gave
0.154, 0.137 and 0.176 (`make precision`, commit 67e193f). At 4 kHz the same spectrum gives 0.185
degree or less at every corner (row model_precision_4k). A user who needs more
can average readings, which divides the sigma by the square root of their number where their noise
is independent.

## Curves

TIA closed-loop transimpedance with the 10 pF photodiode, the DAC and the real loads:

![TIA transimpedance](tia_transimpedance.png)

Phase error of the model against the applied phase, with its parameters from each corner's block runs:

![Model phase error](model_phase.png)

Input-referred current noise with the mixers held on and the DAC at full code (.noise estimate):

![Input noise](input_noise.png)

DC current left at the input after the search, against the photodiode's DC:

![Residual after the search](search_residual.png)

Comparator offset over 30 mismatch samples on the extracted layout:

![Comparator offset](comparator_offset.png)

The drawn comparator and DAC unit array:

![Comparator layout](comparator_layout.png)

![DAC unit array layout](dac_array_layout.png)

Each picture's footer names its run. The TIA, noise, search and comparator curves come from
`make datasheet-plots` on commit ea4546e with the tia bench's wrdata lines of commit 29ec877
(footer "tree dirty"); their benches and design are otherwise those of 29ec877, whose noise bench
drives its code through sources in place of tie cells and gives the same 1.2334 pA/rtHz. The model
curve is doc/plots/model_phase.py on the sweep files of the CI run named above, and the layouts
come from the layout scripts. The two frequency curves are doc/plots/frequency.py (`make
frequency-plots`) on the model parameters of a clean-clone CI run of commit 64a0079, stopped after
its channel runs, with 8 seeded readings a point, so each precision point is known to about 27%
only, and the high points at 40 kHz have not been checked with more seeds. Those runs had the schematic signal path and reltol 1e-4, which can move a 4 kHz transistor point by up to 0.1 degree (note on the channel deck's reltol); the two curves have not been redrawn since. The frequency-error plot is doc/plots/ferr_phase.py
on two channel runs of commit de0f42f at typical with the LED driver 1% fast, with and without
restarts, through a scratch configuration without the project's rows.

## The model

model/miclockin.sv is a timed real-number model of the channel with sar_search inside it. It
follows these equations, each parameter from a block run of the same corner:

| Part | Equation | Parameters and their run |
|---|---|---|
| TIA | TOUT'' = wn^2 (tout_code[code] + rf ipd - TOUT) - 2 zeta wn TOUT' | tout_code0 to 15, rf, tia_fn, tia_zeta: benches/model_frontend.sp |
| comparator | two RC sections of filter_rc from TOUT; CMP = (V - vmid - cmp_offset > 0) at each rising CLKS | filter_rc, vmid: model_frontend.sp; cmp_offset: benches/comparator.sp |
| mixers | while the clock is high, V -> TOUT with mixer_tau; held while low | mixer_tau_i, mixer_tau_q, mixer_offset: benches/mixer.sp |
| followers | OUT = vmid + follower_offset + follower_gain (V + mixer_offset - vmid) | benches/model_follower.sp |

The channel bench (benches/channel.py) runs these block benches and the transistor channel at each
corner, writes the parameter file, runs the model's reading bench (benches/channel_model.sv) in
Icarus, and prints the model's phase error at 30 degrees against the transistors'
(model_agreement_deg), its largest error from 0 to 90 degrees (model_nonlinearity_deg), and the
sigma of 24 readings at 100 nA peak with seeded noise drawn from that corner's .noise spectrum from
100 Hz to 1 MHz, with the DAC at the reading's code (model_precision_deg). `make precision` runs the
model alone with 96 such readings a corner, outside CI.

## From the 0.18 um technique to 1.2 V

The technique comes from Lock-In Based Phase Fluorometric Dissolved Oxygen Sensor Interface With
4 kHz - 150 kHz Tunable Excitation Frequency and Frequency Error Calibration (IEEE Access, 2021),
built in a 0.18 um process at 5 V. Its TIA output swings 0.5 to 4.5 V. Here the sg13_lv devices
allow about 0.4 V either side of mid-supply at 1.08 V, and that shaped every block.

- **TIA.** A two-stage Miller amplifier with an NMOS input pair, because PMOS inputs run out of
  room at a common mode of 0.54 V at 1.08 V. Rf is 100 kOhm, so 400 nA peak gives 40 mV, and the
  residual DC after the search gives 25 mV nominally and 70 mV at three sigma. Without cancellation
  7.5 uA would need 0.75 V.
- **DAC and search.** The source trips two window comparators at 0.7 and 4.3 V and steps its DAC
  until the output is inside. At 1.2 V there is no room for a window, so one comparator judges the
  filtered TIA output against VMID in a four-step successive-approximation search, and VREF sits
  half an LSB above VMID so that the search rounds. The residual is then within 0.25 uA nominally
  (0.8 uA in the source), and the code is found in five strobes. The DAC is 32 PMOS units of
  0.25 uA, each two 8 um devices in series because the models stop at 10 um, drawn in common
  centroid.
- **Gain stage.** The source's capacitive-feedback band-pass PGA is left out. At this swing a gain
  after the TIA would clip on the residual DC, and the followers only buffer.
- **Mixers.** Hold-type transmission-gate mixers into R_m C_m filters (50 kOhm, 40 pF) draw no
  current from VREF. R_m's noise reaches the input as sqrt(4kT R_m)/Rf, which sets R_m.
- **Chopped readings.** With 40 mV of signal, a 0.1 degree phase is 0.09 mV on Q, far below the
  millivolts of offset in the TIA's residual, the mixers' charge injection and the followers. Each
  reading alternates normal and inverted segments (N N I I I I N N), and the difference removes
  every static error and a straight drift, and chops the 1/f noise of the bias chain. Half of the
  segments turn both clocks a quarter period, so that I and Q are each read through both paths.
- **Frequency error.** As in the source, the excitation is restarted in step with the readings, so
  the turn that a frequency error of up to 1% gives the light over a reading is the same in both
  readings. The quarter period between I's and Q's windows would still leave a quadrature error that
  grows with the applied phase; the turned segments take it out. The restart comes from the logic's
  RESTART output, which also holds the light at its mean through the search, because at 1.2 V the
  comparator's filter cannot keep a 4 kHz signal off the decision.
- **Sampled references.** The source's references are static at 5 V. Here the TIA's reference and the
  DAC's reference sink are sampled afresh before each reading and held through it, so supply and
  IBIAS ripple at the excitation frequency stay out at 4 kHz, where no on-chip RC could filter them.

## Layout and area

The signal path is drawn: the TIA, the I and Q mixers as one matched pair, the two followers as one
mirrored pair, the comparator and the DAC unit array, each by its own KLayout script and each
signed off on its own (DRC of the kit's deck, LVS, and one row on its extracted layout). Every
figure of the channel above comes from these extracted layouts, with the bias block and the wiring
between the blocks still schematic with estimated loads. Sizes are the drawn cells' bounding
boxes; the area is signoff's figure for each cell.

| Block | Size | Area | MIM in it |
|---|---|---|---|
| tia | 129.5 by 104.3 um | 0.0135 mm2 | Cc and Cf, 0.002 mm2 |
| mixer (I and Q) | 420.4 by 152.7 um | 0.0642 mm2 | twelve C_m units, 0.053 mm2 |
| buffer (I and Q) | 114.2 by 58.9 um | 0.0067 mm2 | none |
| comparator | 17.1 by 24.6 um | 0.0004 mm2 | none |
| dac_array | 99.6 by 32.8 um | 0.0033 mm2 | none |
| drawn in all | | 0.088 mm2 | 0.055 mm2 |

The rest of the channel is not drawn yet. Its MIM is 0.176 mm2 in the schematics: the bias block's
gate-line filter (0.080 mm2), VREF's and VMID's decoupling (0.053 mm2), the two 25 pF hold
capacitors (0.033 mm2), the IBIAS line's 5 pF and the comparator's input filter (0.009 mm2). Drawn
in units under the kit's 5625 um2 limit for one MIM, with gaps as in the mixer pair, that is about
0.20 mm2, and its resistors and transistors add about 0.01 mm2. The whole channel is then about
0.30 mm2 with every block side by side, or about 0.26 mm2 with the MIM over the transistor blocks,
against the plan's budget of 0.25 mm2 for the assembled block. MIM alone is 0.231 mm2 of
schematic capacitance (347 pF) against the plan's first estimate of 0.16 mm2; the gate-line filter
and the held references have grown it since. The estimate stands on the pending list until the
channel is assembled.

![TIA layout](tia_layout.png)

![mixer pair layout](mixer_layout.png)

![follower pair layout](buffer_layout.png)

## Supply ripple, crossings and design failures

With 1 mV peak of supply ripple at 45 degrees from the excitation, the phase error at typical is
0.0052 degree at 150 kHz and 0.0175 at 4 kHz (phase_supply_ripple and phase_supply_ripple_4k in the
table above), against 0.0015 and 0.0047 without ripple.

Each block's shortest bench was run once at the crossings of the ranges (typical at 1.08 V, slow
and fast process at both temperatures and supplies, passives against transistors). The whole
table and its command are in Crossings of the ranges (doc/crossings.md). Its extremes, from `make
crossings` on commit 890570f:

| Figure | Worst crossing | Value |
|---|---|---|
| TIA bandwidth | ss, wcs passives, 1.08 V, 85 C | 1.443 MHz |
| TIA phase margin | ff, bcs passives, 1.08 V, 85 C | 58.8 deg |
| input noise at 100 kHz | ff, bcs passives, 1.32 V, 85 C | 1.275 pA/rtHz |
| ripple at the strobe | ff, bcs passives, 1.32 V, -20 C, and ss with bcs | 2.30 mV |
| phase error, nominal | ss, wcs passives, 1.08 V, 85 C | 0.0168 deg |
| power | ff, 1.32 V | 217.5 uW |

The design failures met, each with its note in doc/notes/:

| Failure | Cause and fix | Note |
|---|---|---|
| follower loop gain too low | longer pair and mirror, 20 uA tail | buffer-loop-gain |
| channel bench over its time budget | units of a bit share one switch pair, reference as one device | channel-bench-time |
| settling tail after the clocks start | clocks start ten cycles before the first reading | clock-start-settling |
| search runs stopping at a strobe with rhigh | comparator filter resistor in rppd | comparator-filter-rhigh |
| comparator offset followed the SR latch | two kit buffers between each StrongARM output and the latch | comparator-latch-load |
| shorted dummies carry the tail's junction area in the extracted netlist | offset unmoved, so the extracted idle current and decision time keep it | comparator-layout-dummy-junction |
| decision followed the SR latch through wiring | latch moved to the lower row, outputs down both sides | comparator-layout-latch-kick |
| 4.65 mV offset from the first layout's wiring | cross-quad pair, clock kept away from the outputs, matched buses | comparator-layout-wiring-offset |
| comparator testbench stopping on a small timestep | steps held to 1 ns | comparator-timestep |
| extraction refused a repeated time | more digits, a repeated time accepted | extraction-repeated-time |
| phase error 0.13 to 0.17 degree at 1.08 V | follower mirror of W/L 16 at L 4 um | follower-headroom-low-supply |
| noise at 100 kHz over the limit | longer DAC units, one reference device, gate-line capacitor | noise-at-100khz |
| low-frequency DAC noise in the precision | segmented reading that chops at 19 kHz | low-frequency-noise |
| 5 mV of excitation ripple on the comparator | two filter sections of 1 MOhm and 4.5 pF | search-ripple |
| search stopping at strobe edges | breakpoint comb through each edge | strobe-timestep |
| supply ripple through VREF | VMID and VREF decoupled to VSS behind two poles | supply-ripple-vref |
| TIA bandwidth 0.72 MHz at slow and hot | TIA mirror at W/L 16, Cf 1.18 pF | tia-bandwidth-slow-hot |
| DAC full scale short at slow with IBIAS 10% low | reference sink as two devices in series at W 25u | dac-full-scale-low-bias |
| phase moved by IBIAS ripple at the excitation frequency | gate line in two sections | ibias-ripple |
| model bench stuck at one clock edge | next edge looked for 2 ps on | model-clock-edge-rounding |
| search logic not loaded in the channel command | included files read into the deck, library errors stop the bench | channel-command-includes |
| mixer bench clocked at twice the frequency | pulse clocks | mixer-bench-clock |
| logic bench one code off near thresholds | strobes 100 us apart in the logic bench | logic-strobe-settling |
| flow stopped at the power grid | fixed die and core | flow-pdn-core-size |
| flow state files under an empty HOME | the flow gets its own HOME | flow-empty-home |
| ngspice control-script vectors, vlnggen names, window digits | bench fixes | logic-ngspice-control-lists, logic-vlnggen-library-name, logic-window-digits |
| sequencer bench misread its own expected pattern | order kept in a string variable, read with substr | logic-icarus-string-parameter |
| co-simulation test passed without a transient | timing passed with .csparam, counts only after a whole transient, error lines fail the test | logic-cosim-test-errors |
| port buffers between the clock flip-flops and the pins | outputs left without port buffers, checked in the flow's figures | flow-output-port-buffers |
| master clock from a pulse source took 42% more time points | digital oscillator | logic-master-clock |
| the comparator cannot filter a 4 kHz signal at its strobes | light held at its mean through the search, by RESTART | search-low-frequency |
| the held DAC gate line ran away on gate leakage | only VREF held at first | hold-dac-gate-line |
| IBIAS ripple at 4 kHz through the reference sink | thick-oxide sink with its gate sampled | held-reference-sink |
| a start on the tick where a reading ends was ignored | a start counts when the interval it opens would be idle | logic-start-where-reading-ends |
| the restart cut each reading's last Q window short | RESTART in the lead-in's second cycle | restart-after-reading |
| a frequency error, the I to Q mismatch and a CLKQ skew read larger at 60 and 90 degrees than at 30 | I and Q each read through both paths, in four turned segments of N N I I I I N N | reading-turned-segments |
| IBIAS ripple at 150 kHz read 0.030 degree once the references were sampled two cycles before each reading | HOLD high from each pre-roll's and lead-in's start and low only in the restart cycle | hold-sample-timing |
| no restart in the first frequency-error runs | B-source multiplies by a parenthesised brace | bench-brace-division |
| sequencer bench cases ended before their reading, Icarus and control-script traps | bench fixes | logic-bench-early-idle, logic-bench-tool-traps |
| silent zero residual once Rf was split into legs | Rf's current read from a replica of its legs in the decks | rf-probe-by-name |
| first TIA layout failed pSD, Metal1 and Metal2 spacing and a Via2 end cap | one pSD over the PMOS row, wider supply lines over the taps, lines further apart, pads on stub ends | tia-layout-drc |
| Rf of eight straight legs carried extra contact heads | legs 0.24 um shorter, so Rf equals the 389 um shift resistor | tia-rf-legs |
| wide sink fingers moved the mirror ratios (power 199.9 to 243.2 uW) | every IBIAS-line sink keeps the diode's 4 um finger | finger-width-mirror-ratio |
| mixer C_m units over the kit's largest MIM | six units of 66.5 um for each C_m | mixer-layout-mim-area |
| OUTI shorted to OUTQ where the mixer tracks cross the axis | one bridge for each net, on Metal3 | mixer-layout-track-short |
| 63 fF between OUTI and OUTQ in the first mixer layout | far tracks moved out, 41 fF left | mixer-layout-iq-coupling |
| follower rows out of the latch-up distance, Metal1 notch | a third VSS rail, links from the strip centre | buffer-layout-first-drc, buffer-layout-well-tie |
| follower bench without the bias and mixer subcircuits in its own configuration | every block bench includes the schematics it instantiates | buffer-bench-subcircuits |
| follower fingers beyond the models' 10 um and a wide tail finger at 32.7 uA | 8 um fingers, tail in the diode's 4 um fingers | buffer-finger-count |
| channel runs half as long again with every finger a device | the channel's and search's commands merge parallel fingers | extraction-fingers-merged |
