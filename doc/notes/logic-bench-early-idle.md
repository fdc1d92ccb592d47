# Sequencer bench cases that ended before their reading

While the bench was extended for the lead-in, a trace of its accepted and ignored starts showed that
the case named "start while idle at phase 2" saw its start in the middle of a reading and ignored it,
and that the cases of a start while stopped at phases 1 to 3 checked only two cycles of their
pre-roll before the next reset.

**Cause.** The bench's wait for idle clocks stopped as soon as the expected mode was stopped or idle.
A start seen before its boundary leaves the clocks stopped or idle until that boundary, so the wait
ended at once and the next case began before the reading it had started.

**Fix.** The wait also runs until the last planned pre-roll or lead-in has begun. Every directed case
now sees its start where its name says, which the same trace confirmed, and the bench checks 41,175
ticks instead of 39,277.
