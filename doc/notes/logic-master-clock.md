# Master clock of the co-simulated logic

The channel include makes the sequencer's master clock at four times the excitation. Two ways of
making it were run on a short channel deck, the channel at typical up to two cycles into the first
reading (48 excitation cycles), each once with `signoff sim` on a scratch configuration.

| Master clock | Time points | A cycle | During the search (36 cycles) |
|---|---|---|---|
| pulse source with 1 ps edges into an adc_bridge | 25,524 | 532 | 16,218 |
| d_osc, a digital oscillator | 18,031 | 376 | 10,515 |
| no master clock, the pulsed clocks of the channel deck (first 48 cycles of its whole run) | 18,570 | 387 | 10,503 |

The pulse source sets four breakpoints a tick. The oscillator's edges are digital events only, and
the search took as many time points as with no clock at all. The include therefore uses d_osc. The whole channel deck with the include
took 59,027 time points (513 a cycle) against 62,616 (544 a cycle) with the pulsed clocks.

## Messages from d_cosim

With the oscillator, the channel's log shows `XSPICE time is behind vtime` 181 times in the whole
run, each at a tick where CLKI or CLKQ switches. d_cosim runs the logic only after an analog step,
up to the events inside it, and when an output falls inside the step it cuts the step short. The
retried step sometimes ended before the tick that the logic had already run to, and d_cosim prints
this message while it sends the output with the delay counted from the tick.

The edges came out right. All 145 edges of CLKI and all 145 of CLKQ at the channel's pins in the
whole run (scratch copy of the channel deck with the include, typical, outside CI) came in the
expected order, 1.830 ns after their tick when rising and 1.800 ns when falling, with a spread under
0.3 ps and the same delays for I and Q. A plain ngspice run of the logic alone with `eprint` gave
CLKQ's events exactly a tick after CLKI's, to 1e-19 s. The message is therefore no error, and the
channel command's list of log lines that void a run does not match it.
