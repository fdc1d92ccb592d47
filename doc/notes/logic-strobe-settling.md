# Logic bench at the channel's strobe spacing

The logic bench first ran its searches with the strobes 50 us apart, as in the channel bench. On the
model with the design values, 10 of the 301 levels from 0.0125 to 7.5 uA ended one code away from
the code that rounds, for example 3.6875 uA at code 8 where 7 rounds, and 0.7625 uA at code 1 where
2 rounds. Each of them lay within 0.065 uA of a threshold, and every other level, the resets and the
held codes passed.

**Cause.** The comparator's two 4.5 us sections load each other, so their slower pole is at
11.8 us. A trial step of the TIA output (400 mV for the first trial) is still about 2% of itself
at the strobe 49 us later, which moves the decision whenever the input lies within about 6 mV
(0.06 uA) of the threshold. The search-ripple note already expects this, and the channel's
residual_dc limit of 1 uA allows it. The logic is not at fault.

**Fix.** The logic bench spaces its strobes 100 us apart, where the tail of the first trial is
about 0.1 mV against the 1.25 mV that the nearest level keeps from a threshold. With that spacing
all 316 cases pass. The channel's own timing stays as it is. To see the effect again, build the bench
with `-Plogic_model.SPACING=50000`.
