# Crossings of the ranges

Each block's shortest bench was run once at the crossings that the specification's ranges allow,
on top of the three corners that CI runs: typical at 1.08 V, slow process hot, fast process at
1.08 V and cold, and the passives against the transistors (ss devices with bcs rppd and MIM, ff
devices with wcs). `make crossings` runs them all, nominal (no mismatch), and writes this table
to build/crossings/table.md with doc/crossings_table.py. The run below is that target on commit
890570f, with the DAC unit array extracted and the comparator as its schematic (its extracted
offset is judged in signoff/comparator.toml and signoff/miclockin.toml).

| crossing | TIA MHz | TIA PM deg | follower PM deg, 10 pF on each output | follower loop dB, 10 pF on each output | comparator offset mV | decision ns | noise pA/rtHz | code at 5 uA | residual uA | ripple mV | phase error deg | power uW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical, 1.2 V, 27 C | 1.799 | 65.5 | 78.5 | 29.9 | 1.29 | 2.44 | 1.233 | 10 | -0.041 | 1.80 | 0.0030 | 191.6 |
| typical, 1.08 V, 27 C | 1.793 | 65.4 | 78.6 | 29.9 | 1.13 | 2.74 | 1.227 | 10 | 0.103 | 1.80 | 0.0026 | 170.5 |
| ss, wcs passives, 1.08 V, -20 C | 1.450 | 71.3 | 78.1 | 31.0 | 0.90 | 3.43 | 1.199 | 10 | 0.208 | 1.43 | 0.0146 | 167.9 |
| ss, wcs passives, 1.08 V, 85 C | 1.443 | 66.6 | 79.9 | 28.8 | 0.98 | 4.85 | 1.199 | 10 | 0.224 | 1.41 | 0.0168 | 169.6 |
| ff, bcs passives, 1.32 V, 85 C | 2.179 | 58.9 | 79.2 | 28.6 | 1.84 | 1.83 | 1.275 | 9 | 0.297 | 2.27 | 0.0003 | 217.4 |
| ff, bcs passives, 1.08 V, 85 C | 2.150 | 58.8 | 79.4 | 28.6 | 1.45 | 2.37 | 1.263 | 10 | 0.009 | 2.27 | 0.0006 | 173.0 |
| ff, bcs passives, 1.32 V, -20 C | 2.279 | 64.0 | 77.2 | 30.7 | 1.68 | 1.54 | 1.149 | 9 | 0.234 | 2.30 | -0.0007 | 217.2 |
| ss, bcs passives, 1.08 V, -20 C | 2.257 | 63.3 | 78.1 | 31.0 | 1.05 | 4.29 | 1.247 | 10 | 0.207 | 2.30 | 0.0018 | 167.7 |
| ff, wcs passives, 1.32 V, 85 C | 1.456 | 67.2 | 79.2 | 28.6 | 1.53 | 1.75 | 1.224 | 9 | 0.300 | 1.41 | 0.0111 | 217.5 |

The noise bench runs at 85 C wherever the crossing does not set the temperature, because its row
asks for 85 C; the cold fast crossing runs it at -20 C. The comparator figures are the nominal
die's offset and its slowest decision over the bench's trials. The search and channel benches
carry 5 uA of photodiode DC, so the code and the residual show where 5 uA falls against the
rounding thresholds of that corner's LSB.

## What the crossings found

Two blocks stopped meeting their rows at crossings that the three corners do not reach, and both
were mended before this run. Each keeps its case.

| Crossing | Before | Cause | Now | Kept as |
|---|---|---|---|---|
| slow process, 1.08 V, 85 C | TIA bandwidth 0.72 MHz against 1 MHz | the input pair at the edge of triode under a mirror with 0.735 V of Vsg, and Cf of 1.5 pF | 1.443 MHz | own row tia_bandwidth_slow_hot |
| typical at 1.08 V, slow and fast at 1.08 V and 85 C | phase error 0.13 to 0.17 degree against 0.01 at 1.2 V | the followers compressed above mid-supply because their mirror took 0.55 V of Vsg | 0.0026, 0.0168 and 0.0006 degree | the crossings table; the slow corner at 1.08 V in CI |

The notes on the TIA at slow and hot and on the followers at low supply give the runs. One more
case from the review of the first channel, the slow corner with 7.4 uA of photodiode DC (0.15
degree then), gives 0.016 degree now, at code 15 with 0.21 uA left (channel bench,
`--corner slow --at ipd=7.4e-6`).

Nothing else moved far. The lowest TIA phase margin is at fast process and hot, 58.8 degrees at
1.08 V, and the lowest bandwidth at slow process with wcs passives, 1.443 MHz, where the wcs Rf Cf
product sets it. The comparator's slowest decision is 4.85 ns at slow and hot, against the 1 us
strobe. Fast process with bcs passives gives the largest ripple at the strobe, 2.30 mV, under the
2.5 mV row.
