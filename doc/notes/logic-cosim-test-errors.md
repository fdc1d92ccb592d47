# Co-simulation test passing with no simulation

The first version of the whole logic's co-simulation deck (tests/channel_cosim.sp) printed
`channel_cosim: cases 332 failures 0` and exited with 0, although the transient never ran.

**Cause.** The control script read tick, tclocks and tstop, which were plain .param values and so
not visible to it. The transient refused its arguments, every later `let` and `meas` failed with an
error, and the failure count kept the zero it started with. A second trap sat behind it: `linearize`
makes a new plot, so the edge times measured before it were out of reach afterwards.

**Fix.** The deck passes its timing with .csparam, checks that the transient reached its end before
it counts anything, and carries the edge checks' failures over `linearize` in a control variable.
`make test-logic` now also fails on any error line in either deck's log. A copy of the deck pointed
at a library that does not exist stops with errors and status 1.
