# The restart that cut the last Q window short

With RESTART high in the first cycle of the lead-in, which begins on the boundary where a reading
ends, the channel at typical read 30, 60 and 90 degrees with errors of -0.107, -0.168 and -0.078
degree at 150 kHz, and -0.105, -0.484 and -0.197 at 4 kHz (channel bench through a scratch
configuration without the project's rows, tt, sensing readings at 30, 60 and 90 degrees, 2026-12-22).
With the light modulated throughout and everything else the same, the 150 kHz errors were 0.007,
-0.021 and -0.040. Per-cycle phases of the 4 kHz run showed every reading but the last with its
final cycle 10 to 25 degrees off. The model with the plan's design values moved the same way, from
+0.0005 to -0.130 degree at 150 kHz and to -0.341 at 4 kHz, all of it in the reference reading.

**Cause.** CLKQ follows CLKI by a quarter period, so the Q filter's last averaged cycle runs a quarter
period past the end of the reading. The light was held at its mean from that boundary on, so the
last Q window saw a quarter cycle with no signal. Every reading but the last was cut short, the
reference reading too, which moved the reference's phase by 0.12 degree at 150 kHz.

**Fix.** RESTART is high in the lead-in's second cycle instead, and the reading begins two cycles
after RESTART falls. The pre-roll likewise runs with the light modulated from its first cycle and
restarts it in its eighth, so both kinds of reading follow the same one-cycle restart. The source
moves to the next light path half a cycle into the restart. The same runs then gave 0.012, 0.021 and 0.033 degree at
150 kHz and 0.054, 0.102 and 0.142 at 4 kHz (commit 083fd85).
