# IBIAS ripple at the excitation frequency

The LED driver that supplies IBIAS switches at the excitation frequency, so ripple on IBIAS is
synchronous with the signal, like supply ripple. With 10 nA peak (0.1% of IBIAS) at 150 kHz,
45 degrees from the excitation, the channel at typical with 100 nA peak gave a phase error of
0.0835 degree against 0.0015 without the ripple (channel bench with `--at ibias_ripple=1e-8
--at amp=1e-7`, through a scratch configuration without the project's rows, commit 049f98f).

**Cause.** The DAC current is a copy of IBIAS, so it carries the same 0.1%. The reference sink
had its gate on the bias line, and only the gate line's 14 us pole filtered it, a factor of 13 at
150 kHz. A scratch .ac run of the channel with the mixers held on and the DAC at code 10 (outside
CI) put 0.034 of the IBIAS ripple current at the input. With the sink's gate on a quiet source
the figure fell to 0.0002, so the DAC reference path carries all of it.

**A lever we did not take.** The reference sink's gate behind an RC of its own (1 MOhm of rppd
and 5 pF) cut the ripple at the input fivefold, but it doubled the noise bench's precision
estimate, from 0.198 to 0.381 degree (a scratch copy of the design, typical, 85 C, full code). The resistor carries no current,
yet its thermal noise, 130 nV/rtHz, reaches the sink's gate unfiltered below the 32 kHz corner,
and the sink's 66 uS turns it into more noise at the input than the rest of the channel at 5 kHz.
A resistor quiet enough would be about 10 kOhm, which would need several hundred picofarads.

**Fix.** The gate line is two sections, 60 kOhm into 75 pF and then 140 kOhm into 45 pF. The
resistors add up to the old 200 kOhm strip, so their noise below the corner is the same. The
slowest pole is 13.8 us against 13.6 us before, so the settling after power-up and after the
clocks start hardly moves: the mean output level drifts between half-readings by -0.0037 mV on I
and 0.0194 mV on Q at 100 nA peak, as before. The 150 kHz ripple now reaches the units at about a
fortieth of its size instead of a thirteenth, and the .ac run gives 0.0105 of the IBIAS ripple at
the input at typical (0.0073 at slow, 0.0149 at fast). The new capacitance is 60 pF of cap_cmim,
about 0.04 mm2.

| Run (channel bench, typical, 100 nA peak) | Before (049f98f) | After (0591cac) |
|---|---|---|
| no ripple | 0.0015 deg | 0.0026 deg |
| 10 nA peak, 45 degrees | 0.0835 deg | -0.0076 deg |
| 10 nA peak, 135 degrees | not run | 0.0346 deg |

The move that the ripple makes depends on its phase. From the two runs at 45 and 135 degrees, the
largest move over all phases is 0.034 degree for 10 nA peak, so 0.05 degree holds at any phase up
to about 15 nA peak, taking the move as proportional to the ripple.

The noise bench gives 1.259 pA/rtHz at 100 kHz against 1.233 before, and a precision estimate of
0.198 degree against 0.198 (typical, 85 C, full code). At fast with the DAC at code 10 the
estimate is 0.163 degree, as before (`signoff sim signoff/miclockin.toml noise`, and with
`--corner fast --at code=10`, commits 049f98f and 0591cac). The 100 kHz figure rose because the
last section's 140 kOhm now sees 45 pF instead of 60 pF, and because the DAC's current rose with
the new reference sink.
