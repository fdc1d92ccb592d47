# Restart on the boundary where the reference reading ends

With the LED driver's restart, the sensing reading's lead-in starts on the cycle boundary where the
reference reading ends, 36 cycles after it began, as in the channel deck. On the model with the
design values, the 30-degree error moved from +0.0005 to -0.130 degree at 150 kHz, and it is
-0.341 degree at 4 kHz. All of it is in the reference reading's phase (-7.406 against -7.536
degrees at 150 kHz). The sensing reading did not move.

**Cause.** The Q windows are the I windows a quarter cycle later, because CLKQ follows CLKI by a
tick, so the reference reading's last Q window ends a quarter cycle after the reading. The lead-in's
first cycle is a restart, which takes the light to its mean, so that last quarter cycle sees no
modulation. At 150 kHz its Q mean moved by 0.44 mV. At 4 kHz the mixers follow the light within
each half cycle, so the missing quarter cycle weighs more.

**Fix.** With the sensing reading 37 cycles after the reference reading, the clocks idle for one
cycle before the lead-in and the restart comes after the last Q window. The model's error at the
design values is then -0.0004 degree at 150 kHz and -0.0001 at 4 kHz. The model bench keeps the
channel deck's 36 cycles, so that the two still agree; the deck's tsens, tsens2 and tsens3, its
segment file and the model bench's GAP have to move to 37 together.
