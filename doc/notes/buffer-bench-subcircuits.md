# Follower bench without the bias and filter subcircuits

The first `signoff run signoff/buffer.toml` gave no phase margin at any corner. ngspice stopped with "unknown subckt: xbias vdd 0 ibias hold idref vg vmid vref vrefh bias".

**Cause.** An analog configuration supplies only the cells it lists, here the follower pair. The buffer bench also instantiates the bias generator for IBIAS and the mixers as the followers' filter sources, and it includes neither, since in the channel configuration every block of the chip is listed.

**Fix.** The follower configuration names the schematics of the bias generator and the mixers, and the kit's standard cell netlist for their inverters, in its [spice] include list. The bench itself is unchanged, and the follower is the only extracted block in it.
