# Model bench stuck at one clock edge

The first run of the model's reading bench never finished and wrote no output. Its I clock process
waits for the next edge, computed as the first edge time later than now, and Icarus rounds each
delay to the 1 ps precision. A delay that ended a fraction of a picosecond short of the edge left
the same edge as the next one, and a zero delay after it looped for ever at that time.

**Fix.** Each clock process looks for its next edge from 2 ps after now, so the edge that it has just
reached is never found again. A reading then takes about 3 s in Icarus.
