# When the references are sampled

To let the held levels drift only over one reading, HOLD first fell while the clocks idled and in
the restart cycle before each reading, and rose only at the end of that cycle, two cycles before the
reading; the pre-roll tracked until then as well. The clean-clone CI run of commit 5d79496 passed,
but phase_ibias_ripple (10 nA of IBIAS ripple at 150 kHz, 45 degrees, 100 nA of signal) read
0.0304 degree against 0.0072 with HOLD high from the first pre-roll cycle (CI run of commit
9ab7406), and phase_supply_ripple 0.0095 against 0.0042.

**Cause.** The reference sink's gate is sampled from the diode that carries a copy of IBIAS, so the
held level is the mean plus the ripple at the sampling instant, up to 0.1% of the sink here. A
pre-roll starts from the search, where the gate tracked and the gate line's two sections averaged
the ripple away, so the first sample steps the sink current. The gate line settles from that step
with its 14 us time constant, and two cycles at 150 kHz (13.3 us) left about a quarter of it in the
reference reading's first windows. The sensing reading, sampled at the same phase of the ripple as
the reference before it, saw no step, so the difference did not cancel. At 4 kHz the gate line
settles within a tick and neither row moved.

**Fix.** HOLD rises at the start of each pre-roll and lead-in, as it rose at the first pre-roll
before, and is low only in the restart cycle, where the references are sampled again two cycles
before the reading. Every sample falls on a cycle boundary, so a ripple at the excitation frequency
is sampled at one phase, and the second sample of a pre-roll or lead-in repeats the first. The step
from tracking now comes ten cycles before the reference reading. The same runs (channel bench at
typical, one sensing reading, scratch configuration, commit 8c261ae) read -0.0012 degree for the
IBIAS ripple and 0.0052 for the supply ripple at 150 kHz, and 0.0036 and 0.0175 at 4 kHz, and the
clean-clone CI run of commit ec0427c gave the same four figures.

A lead-in that follows idle cycles steps from tracking four cycles before its reading, so at
150 kHz some of the step still reaches it: with 8 idle cycles the IBIAS ripple case read -0.0137
degree. The longest hold stays at 35 cycles, from the end of a restart cycle to one cycle after the
reading.
