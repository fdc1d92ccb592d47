# Excitation ripple on the comparator input during the search

The TIA output carries the 150 kHz signal during the search, about 40 mV peak. The single 8 us
R_c C_c section left about 5 mV of it on the comparator input, a fifth of the 25 mV half-LSB rounding
step, and strobes 50 us apart (7.5 cycles) met it at alternating phases. At slow process, 5 uA lies
close to the rounding threshold, so mismatch samples split between codes 10 and 11 partly on the
ripple's phase.

**Fix.** Two sections of 1 MOhm rppd and 4.5 pF. The search bench now reports the 150 kHz part of the
comparator input over the cycle before each judging strobe, with the trial's settling slope taken
out (cmp_ripple_mv): 1.80 mV at typical, 1.44 at slow and 2.27 at fast, under a tenth of the
half-LSB step (row search_ripple). The price is settling: the slower of the two poles is about 12 us,
so a trial step is down to about 2% at its strobe, which can move a decision only when the input lies
within that much of the threshold, and then by no more than that distance.
