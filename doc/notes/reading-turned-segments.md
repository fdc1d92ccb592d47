# I and Q read through both paths

With the reading N I I N I N N I, I came from OUTI alone and Q from OUTQ alone, and Q's windows sat
a quarter period after I's. Anything that turned Q's demodulation against I's therefore rotated a
reading by an amount that grew with its phase, and the reference reading at 0 degrees did not take
it out. Three such things were seen on transistors at typical: a frequency error of the LED driver
(1% fast at 150 kHz read -0.407, -0.774 and -0.732 degree at 30, 60 and 90 degrees), a CLKQ late by
2 ns (+0.10 degree at 90), and the drawn mismatch between the I and Q paths (phase_mismatch_90
spread -0.151 to +0.137 degree). A frequency error e turns the light by e times 90 degrees in the
quarter period between an I window and its Q window, which acts like a CLKQ lag of e T/4, 16.7 ns at
150 kHz and 1%. The restart makes that turn the same in both readings, but a fixed quadrature error
does not drop out of their difference.

**What we built.** Half of a reading's segments are turned: the sequencer runs both clocks a tick
late, so CLKI takes CLKQ's timing and CLKQ that of inverted CLKI. In a turned segment OUTI carries Q
and OUTQ carries minus I. Each of I and Q is then the mean of its reading on both paths, and Q's
windows come a quarter period after I's in the plain segments and a quarter period before them in
the turned ones. A quadrature lag, a gain mismatch or a time-constant mismatch between the paths
drops out to first order. The extraction still averages OUTI over the last three cycles of each
segment and OUTQ a quarter period later; only the sums change.

**The order.** A reading keeps eight segments of four cycles. On each path, each of the two
estimates uses four segments, so each group of four must hold two normal and two inverted segments
whose centres balance, and the plain and turned groups must share one centre. Twelve orders that
begin with a normal segment do. We compared the four best on an ideal square-wave lock-in with
hold-type mixers of R_m C_m = 0.3 T (150 kHz) and 0.008 T (4 kHz), written in NumPy as a scratch
script outside the project:

| Inversions, turned segments | 1% error, worst of 30/60/90 deg | 5% tau mismatch | 1% gain mismatch | quadratic drift |
|---|---|---|---|---|
| N I N I I N I N, 2 3 6 7 | 0.025 | 0.154 | 0.016 | 0.37 |
| N I N I I N I N, 1 4 5 8 | 0.028 | 0.256 | 0.025 | 0.19 |
| N N I I I I N N, 2 3 6 7 | 0.027 | 0.128 | 0.005 | 0.31 |
| N N I I I I N N, 1 4 5 8 | 0.027 | 0.049 | 0.004 | 0.06 |
| N I I N I N N I, none (before) | 0.83 | 0.87 | 0.54 | 0.009 |

Figures are degrees at 150 kHz, except the 1% column, which is the worse of 150 and 4 kHz. The
quadratic drift is 5% of the signal's amplitude over 36 cycles. We took N N I I I I N N with the
first, fourth, fifth and last segments turned.

The weights of each window, segments numbered 1 to 8, with + for a window added and - for one
subtracted:

| Output | Estimate | Segments and weights |
|---|---|---|
| OUTI | I | 2 +, 3 -, 6 -, 7 + |
| OUTI | Q | 1 +, 4 -, 5 -, 8 + |
| OUTQ | Q | 2 +, 3 -, 6 -, 7 + |
| OUTQ | I | 1 -, 4 +, 5 +, 8 - |

On every line the weights sum to zero and the centres of the added and subtracted windows coincide
(2 + 7 = 3 + 6 and 1 + 8 = 4 + 5), so a constant and a straight drift of either output cancel in
both estimates.

**What it costs.** The old order cancelled a quadratic drift too (1, 4, 6 and 7 against 2, 3, 5 and
8 have equal sums of squares). Four segments a line cannot, so the reading now passes more of the
noise below a few kilohertz. On the typical .noise spectrum at 85 C with the DAC at code 10 (the
model's spectrum in the channel bench at tt, commit 806756f), the noise summary's precision estimate
rises from 0.215 to 0.241 degree at 150 kHz and from 0.157 to 0.179 at 4 kHz. The model's 24 noisy
readings went from 0.236, 0.202 and 0.270 degree at tt, slow and fast (clean-clone CI run of commit
9ab7406) to 0.253, 0.248 and 0.252 (clean-clone CI run of commit ec0427c); the stretch row
model_precision was on the pending list before and stays there.

**On transistors.** The clean-clone CI run of commit ec0427c reads 1% fast and slow at 150 and
4 kHz within 0.032 degree at 30, 60 and 90 degrees, against up to 0.83 before, and phase_mismatch_90
from -0.023 to -0.003 degree, against -0.151 to +0.137. 2 ns of CLKQ skew moved the 90-degree
reading by 0.003 degree, against 0.105 (channel bench at typical, scratch configurations of commits
806756f and f0b277d). The design review's table of the reading with and without the exchange has
every case.
