# Characters of a string parameter in Icarus

The clock sequencer's bench first reported 11,083 misses, every one of them in a normal (N) segment
of a reading, where the bench expected both clocks inverted. The sequencer's clocks were right.

**Cause.** The bench kept the segment order as `localparam string PATTERN = "NIININNI"` and compared
`PATTERN[segment] == "N"`. Icarus Verilog 13 returns no character from a string localparam, so the
comparison was never true. A one-line module printed 0 for the localparam and 1 for the same text in
a string variable.

**Fix.** The order is a string variable, and the bench compares `pattern.substr(segment, segment)`.
The bench then passed, and it still catches a changed order (5,581 misses with segments 2 and 3
swapped in a copy of the sequencer).
