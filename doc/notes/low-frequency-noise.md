# Low-frequency noise of the DAC current

The noise bench's spectrum showed 84 pA/rtHz at 100 Hz and 8.5 pA/rtHz at 10 kHz at the input. The
hold mixers pass baseband noise with a gain of one, and the difference of a normal and an inverted
half removes static errors only, so noise from a few hundred hertz to tens of kilohertz stays in a
reading. The first estimate weighted the spectrum by the difference of two 8-cycle averages 15 cycles
apart and gave about 1.2 degrees of phase sigma at 100 nA peak, far above the specification's
0.2 degree stretch figure.

**Cause.** The DAC current is a copy of IBIAS. Every relative fluctuation of the bias diode, the
reference sink, the reference diode, the gate-line resistor and the bias source itself reaches the
input at up to 7.5 uA. At 5 kHz, where a 15-cycle half-reading is most sensitive, those five were
1.4 to 1.7 pA/rtHz each, and the TIA's own 1/f noise added 1.1. The first bias block also had a
1 MOhm rhigh filter on the bias line, whose thermal noise passed unfiltered below its 32 kHz corner.

**First fix.** The series resistor went, the bias fingers grew to 4u by 8u, and the benches feed
IBIAS from a long PMOS mirror. That brought the estimate to 0.36 degree.

**The lever chosen.** Two levers were weighed on the same spectrum (typical, 85 C), now weighted by
the reading's own clock and window pattern, which also counts the white noise that the mixers bring
down from the excitation frequency. Quartering the noise power of the bias diode and the reference
sink (four times their gate area) and halving that of the gate-line resistor (twice its capacitor)
gave 0.32 degree with the old reading. A reading of eight segments of four cycles, in the order
N I I N I N N I with the first cycle of each left to settle, chops at about 19 kHz instead of 5 kHz
and cancels a straight drift. It gave 0.20 degree with the same circuit and the same reading time,
so the reading changed and the DAC array kept its sizes. The TIA's larger input pair and mirror took
its share of the estimate from 0.06 to 0.03 degree.

**Where it stands.** The noise bench prints precision_estimate_deg from the .noise spectrum between
100 Hz and 1 MHz: 0.196 degree at typical and 85 C after the TIA and bias changes. White noise
alone at the 1.2 pA/rtHz of 100 kHz would give 0.12, so little is left to win in the reading. The
estimate takes the mixer as an ideal multiplier by its clock, which passes the third and fifth
harmonics at full weight, so it errs high. The specification's row is judged on the model.

**On the model.** The channel bench now draws seeded noise records from each corner's .noise
spectrum, 100 Hz to 1 MHz, with the DAC at the reading's code 10, and runs 24 readings of the model
at 100 nA peak. The CI run of commit 29ec877 gave a sigma of 0.177 degree at typical, 0.155 at slow
and 0.2045 at fast (85 C, 1.32 V), so the stretch row read unmet at fast only. With the noise of
full code, as the noise row takes it, typical gave 0.223 degree in an earlier run of the same
bench, so the DAC's current sets most of it.

A sigma from 24 readings is itself known to about 15%, too coarse to decide a 2% miss. `make
precision` runs the model alone with 96 readings a corner (seeds 1 to 96), which knows the sigma to
about 7%. Its run outside CI on 2026-12-22, with the model and benches of commit 67e193f, gave 0.154
degree at typical, 0.137 at slow and 0.176 at fast: the row is met at every corner, and seeds 1 to
24 drew high at all three (their sigma at fast is 0.2045 of the same run, seeds 25 to 48 give
0.133). The noise bench's estimate, from a scratch run of its deck at fast with the DAC at code 10
outside CI, gives 0.165 degree there, within that 7% of the model. Its split of the variance at
fast: the DAC array (units and reference) 40%, the gate-line resistor 10%, the followers 10%, Rf 8%,
the reference sink and bias diode 12% together, the bench's IBIAS mirror 7%, the TIA 4%, R_m 4%,
the rest below 2% each. CI keeps 24 readings,
because 96 take about 18 minutes a corner on one thread.
