# DAC full scale with IBIAS 10% low

With IBIAS at 9 uA and 7.5 uA of photodiode DC, the search at slow left 0.99 uA at -20 C and
0.98 uA at 85 C on average, and mean plus three sigma of ten mismatch samples came to 1.12 and
1.08 uA, past the specification's 1.0 uA (row residual_ibias_low of the search bench, run on a
copy of commit 049f98f). The slow LSB was 0.479 uA at nominal bias, and full code gave 6.52 uA at
9 uA of IBIAS.

**Cause.** Not the units. A DC operating point of the channel at code 15 (a scratch deck outside
CI) put the units within 0.3 to 0.7% of their reference diode at every corner. The error was in
the NMOS reference sink. Its drain sits at VDD less the reference diode's Vsg, and its gate on
the bias diode, whose drain is at its own Vgs. The long NMOS devices run in moderate inversion,
where their current still rises by 16 to 30% per volt of drain voltage.

| Corner | Bias diode drain (V) | Reference sink drain (V) | Sink current against 0.75 IBIAS |
|---|---|---|---|
| slow, -20 C | 0.401 | 0.265 | -3.6% |
| slow, 85 C | 0.380 | 0.232 | -3.6% |
| tt, 27 C | 0.358 | 0.412 | +1.2% |
| fast, 85 C | 0.313 | 0.574 | +5.0% |
| fast, -20 C | 0.334 | 0.601 | +6.2% |

We could not remove the difference. A cascode would need the sink's drain at the bias diode's
0.40 V plus its own saturation voltage, but the reference diode leaves 0.23 to 0.27 V at slow.
Lowering the bias diode's own drain voltage would move every other current in the channel.

**Fix.** The sink is now two devices of W 25u, L 8u in series. In series they take about a third
off the current's pull from the drain voltage, and the LSB's spread from slow to fast fell from
9.1% to 7.1% (search bench at 7.5 uA, commits 049f98f and 0591cac). Their four times larger gate
area halved the sink's noise power at 5 kHz: its share of the input noise there went from 1.60 to
1.09 pA/rtHz (a scratch .noise deck of the channel at typical, 85 C and full code, outside CI).
W 25u rather than 24u sets the slow LSB to 0.50 uA. The half unit and VREF's half-LSB shift follow
the same gate line, so the rounding keeps its place, and the drawn unit array did not change.

With the new sink, the same row gives a mean of 0.70 uA at -20 C and 0.68 uA at 85 C, with a sigma
of 0.026 and 0.020 uA, so mean plus three sigma is 0.78 uA (`signoff sim signoff/miclockin.toml
search`, commit 0591cac). The sigma fell from 0.044 and 0.031 uA, which fits the sink's four
times larger gate area. At nominal bias 5 uA now sits near the middle of code 10 at slow, so
the samples no longer split between codes 10 and 11, and residual_dc went from -0.68 to +0.70 uA
(CI run of commit 81c7be3) to -0.07 to +0.06 uA in the same run.

The price is at the other corners. The typical LSB is now 0.52 uA and the fast one 0.54 uA, so
5 uA lies about 0.05 uA above the rounding threshold of code 10 at typical. With 400 nA peak the
typical channel's search now ends at code 9 with 0.31 uA left (channel bench, commit 0591cac),
as the fast corner's did before.
