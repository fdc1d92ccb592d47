# Comparator decision that followed the SR latch through the wiring

## What happened

With the cross-quad layout and the SR latch in the cell row over the PMOS core, one of the 60 mismatch samples of `signoff run signoff/comparator.toml` gave no offset (slow, 85 C, sample 26). The testbench stopped with "trial 12 at vin = 0.00765625 decided 1, expected 0". That trial repeats the final low end of the bracket with the latch started set, and it decided the other way from the search trial at the same input, which had started with the latch reset.

We bisected the threshold of that sample to 0.15 uV with each start state. It was 7.6607 mV with the latch reset and 7.6521 mV with it set, so the decision carried 8.6 uV of hysteresis, and the bracket end of 7.65625 mV fell inside it.

## Cause

This is the effect of the note on the comparator offset that followed the SR latch state, come back through the wiring. Close to the threshold both StrongARM outputs fall far enough to trip both buffer chains for a moment. Both NAND inputs then go low, and whichever latch output was low rises while on and op are still close together. The NANDs sat right above the latch and the reset switches, and the extraction showed q coupled 0.047 fF to on but 0.032 fF to op, and qb 0.014 fF to on but 0.019 fF to op. So the rising output kicked on and op apart by an amount that depended on the start state.

## Fix

The SR latch and the output inverter moved to the lower row, beside the clock buffer, under the tail switch. The second buffers drive ons and ops down both sides of the core on Metal3. The extraction now shows no capacitance between q or qb and on or op, and 0.003 fF at most to dp or dn. On the nominal die at slow and 85 C, the thresholds with either start state agree within the 0.15 uV resolution. The next `signoff run signoff/comparator.toml` gave a value for all 60 samples.
