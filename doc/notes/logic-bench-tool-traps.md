# Tool traps met while adding RESTART and HOLD

**Icarus and inside.** Icarus Verilog 13 stops with "inside expressions not supported yet" on a set
membership test in the sequencer's bench. The bench compares the mode against each value instead.

**Deck parameters in the co-simulation test.** The first RESTART edge checks in
tests/channel_cosim.sp used tper, a plain .param, which the control script cannot see. The checks
printed empty values and `make test-logic` failed on the error lines, as it should. The checks now
use tick, which the deck passes with .csparam, in four ticks a cycle.
