# Follower bench without the bias and filter subcircuits

The first `signoff run signoff/buffer.toml` gave no phase margin at any corner. ngspice stopped with "unknown subckt: xbias vdd 0 ibias hold idref vg vmid vref vrefh bias".

**Cause.** An analog configuration supplies only the cells it lists, here the follower pair. The buffer bench also instantiates the bias generator for IBIAS and the mixers as the followers' filter sources, and it includes neither, since in the channel configuration every block of the chip is listed.

**Fix.** Every block bench now includes the schematic of each block it instantiates, as the channel and search decks always did. signoff drops the include of a cell that it supplies, so in the follower configuration only the follower pair comes from its layout, and it supplies the kit's standard cells for the mixers' inverters.
