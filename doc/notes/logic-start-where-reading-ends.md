# A start on the tick where a reading ends

With the four-cycle lead-in, readings 36 cycles apart leave no idle cycle between them. The lead-in
must begin on the boundary where the previous reading ends, so the next reading's start is seen on
that very tick. The sequencer took a start only while its present mode was stopped or idle, and on
that tick the mode is still the reading's last cycle. A copy of the new sequencer with that rule
missed 784 ticks in the logic bench, from the case of a start on the tick where a reading ends on,
because no lead-in or reading followed such a start.

**Cause.** Whether a start counts was judged on the interval before its tick, while the outputs take
the values of the interval after it.

**Fix.** A start counts when the interval that its tick opens would be stopped or idle without it. A
start on the tick where a reading ends now begins a lead-in at once, and one on the tick where a
reading begins is still ignored. The logic bench has cases for both ticks and for readings 36 cycles
apart, each started where the last one ends, and the co-simulation test starts the sensing reading's
lead-in that way.
