# Phase error at 1.08 V from the output followers

The channel's phase error was near 0.01 degree at 1.2 and 1.32 V but 0.13 to 0.17 degree at 1.08 V
(typical process at 27 C, slow and fast process at 85 C), and the mean output level moved by 0.06 to
0.17 mV between the half-readings. With the segmented reading the level drift went away, but the
phase error at typical and 1.08 V stayed at 0.156 degree (channel bench, `--at vdd=1.08`).

**Cause.** Not a drift. The same run read at the mixers' filter capacitors gave 0.007 degree, and at
the follower outputs 0.156 degree, with the outputs' amplitude 12% below the filters'. A DC sweep of
one follower at 1.08 V showed its gain falling from 0.96 at 0.50 V to 0.82 at 0.60 V and 0.69 at
slow process and 85 C. The mirror load (W 16u, L 8u) took about 0.55 V of Vsg, which left the input
device on the diode side at the edge of triode once the input rose above mid-supply. The followers
then compressed the I and Q levels unequally, which no difference of readings removes.

**Fix.** The mirror is W 64u, L 4u (W/L 16, the same 256 um2 of gate for 1/f noise). The sweep now
gives a gain of 0.963 to 0.978 from VDD/2 - 40 mV to VDD/2 + 90 mV at every crossing, flat to
within 0.5% over that range, and the buffer bench keeps 77 to 79 degrees of phase margin with 10 pF on each output.
