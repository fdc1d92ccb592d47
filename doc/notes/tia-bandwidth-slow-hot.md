# TIA bandwidth at slow and hot

Run at the crossings of the ranges, the first TIA gave 0.72 MHz of closed-loop bandwidth at slow, 85 C, against the specification's 1 MHz. At the three corners alone it had passed, with 1.12 MHz at slow as its lowest figure. Typical at 1.08 V and 85 C gave 0.95 MHz, so the slow models were not needed to break it.

**Cause.** The first stage ran out of headroom when hot. The PMOS mirror (W 4u, L 2u at 10 uA) needed a Vsg of 0.735 V at slow, 85 C and 1.08 V, so the pair's drains sat at 0.345 V over a tail at 0.247 V. With 0.1 V of Vds the pair was 50 to 70 mV below its saturation voltage. Against slow at -20 C, its gm fell from 226 to about 155 uS, its gds rose from 11 to between 30 and 50 uS, and the loop gain at 1 kHz dropped from 53 to 35 dB. The crossover fell from 1.74 to 0.90 MHz. Cf also capped the bandwidth at every corner, because with 1.5 pF the Rf Cf pole was at 1.06 MHz typical and 0.88 MHz with wcs passives (Rf and Cf each 10% high).

**Fix.** The mirror is now W 32u, L 2u, a W/L of 16, and its Vsg is about 0.5 V. This leaves the pair 0.12 V or more above its saturation voltage at 1.08 V in every corner and at both ends of the temperature range. The pair is W 64u, L 1u at 15 uA a side, and the wider pair's lower Vgs also gives the tail more room. The second stage takes 60 uA in a W 64u, L 1u PMOS at the mirror's current density, and Cc is 1.95 pF. With an amplifier this fast, Cf alone sets the bandwidth at wcs, so Cf went down to 1.18 pF. The TIA draws 93 uA at typical instead of 62 uA.

| Crossing | Bandwidth before (MHz) | Bandwidth after (MHz) | Phase margin before (deg) | Phase margin after (deg) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 1.335 | 1.799 | 59.1 | 65.7 |
| tt, 1.08 V | 1.276 | 1.793 | 60.7 | 65.5 |
| slow (ss, wcs, 1.08 V, -20 C) | 1.123 | 1.448 | 64.0 | 71.4 |
| slow at 85 C | 0.724 | 1.443 | 74.6 | 66.7 |
| fast (ff, bcs, 1.32 V, 85 C) | 1.526 | 2.183 | 53.6 | 59.1 |
| fast at 1.08 V | 1.256 | 2.154 | 61.1 | 59.0 |
| fast at -20 C | 1.694 | 2.278 | 57.3 | 64.1 |
| ss, bcs, 1.08 V, -20 C | 1.648 | 2.258 | 57.1 | 63.4 |
| ff, wcs, 1.32 V, 85 C | 1.089 | 1.455 | 60.5 | 67.3 |

Every figure is from the tia bench. The last two rows need corners of their own, which a scratch configuration outside signoff/ supplied. The lowest bandwidth is now slow at 85 C, with slow at -20 C and ff with wcs passives within 1% of it, because the wcs Rf Cf product sets all three. The lowest phase margin is at fast and hot, where the bcs passives make Rf Cf small and the hot pair's gm is low. Fast and cold keeps 64 degrees.

The input noise at 100 kHz fell from 1.25 to 1.22 pA/rtHz (noise bench, typical, 85 C), and the TIA's own share of it from 8.6% to 2.9%. Its noise at 1 kHz, mostly 1/f, fell from 2.5 to 1.1 pA/rtHz at the input, and its part of the phase precision estimate from 0.060 to 0.031 degree. With 1 mV of ripple at 150 kHz on the TIA's supply and VREF held, the output ripple fell from 16 to 6 uV at typical, and from 190 to 9 uV at slow, 85 C, because the loop gain at 150 kHz there rose from 17 to 36 dB.
