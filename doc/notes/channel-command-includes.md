# Search logic not loaded in the channel command

The first run of the channel as a command bench gave a phase error of -0.25 degree at typical,
a final code of 0 and 5 uA left at the input, so the TIA sat at its rail through both readings.
ngspice had printed that it could not open $ROOT/build/logic/sar_cosim.so, and d_cosim ran with no
logic. The command filled in $ROOT in the deck itself but not in benches/search_logic.inc, which
the deck includes, and its error check did not know ngspice's wording for a library that fails to
load.

**Fix.** benches/channel.py reads every project file that a deck includes into the deck, filling in
$ROOT, and leaves out only the design files of the cells that the sign-off netlist brings. A log
line "Cannot open shared library" or a device "Message: ... failed to" now stops the bench.
