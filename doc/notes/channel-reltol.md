# Channel deck's reltol

With three sensing readings a run, the channel deck's transient grew from 115 to 187 excitation
cycles, and CI's channel runs would have grown with it. We ran the deck at reltol 1e-5 and 1e-4 at
every corner and took the looser, because no phase or residual figure moved by more than 0.005
degree or 0.01 uA.

The runs used the channel deck of commit ed134b5 (clocks from pulse sources, readings at 30, 60
and 90 degrees), one run a corner at each tolerance, `signoff sim` of the channel bench on a copy of
signoff/miclockin.toml without its own rows, with reltol changed in a copy of the tree. Other simulations shared the
machine, so the times are a rough guide only; the points a cycle do not depend on the machine. The
times include the model's block runs and readings.

| Corner | reltol | Points a cycle | 30 deg error | 60 deg error | 90 deg error | Residual (uA) | Run time (s) |
|---|---|---|---|---|---|---|---|
| tt | 1e-5 | 587.5 | 0.004558 | 0.018710 | 0.026326 | -0.040806 | 1027 |
| tt | 1e-4 | 370.6 | 0.004182 | 0.018791 | 0.026621 | -0.040806 | 711 |
| slow | 1e-5 | 548.8 | 0.015424 | 0.019981 | 0.023808 | 0.20821 | 886 |
| slow | 1e-4 | 354.4 | 0.016010 | 0.020256 | 0.023617 | 0.20821 | 636 |
| fast | 1e-5 | 620.4 | -0.000040 | 0.014616 | 0.028220 | 0.29685 | 973 |
| fast | 1e-4 | 386.4 | 0.001718 | 0.015758 | 0.029247 | 0.29685 | 687 |

The largest move is 0.0018 degree, the 30-degree reading at fast. The time points a cycle fall by
37%, close to what the three readings added. The search deck already ran at 1e-4. The same
comparison on it (`signoff sim` of the search bench, one run a corner) gave residuals of -0.04066
against -0.04135 uA at typical, 0.20823 against 0.20759 at slow and 0.29661 against 0.29668 at fast
(1e-4 first), so it keeps 1e-4.

## Below 100 kHz

With the signal path drawn, the 4 kHz case with 1 mV of supply ripple read 0.109 degree in CI
(commit 8901318), past its 0.1 degree row, against -0.024 without the ripple. Runs of that case at
typical with one sensing reading (`signoff sim` of the channel bench, scratch configuration, commit
8901318 with reltol changed in a copy of the tree) showed that most of it was the simulator's:

| reltol | Points a cycle | Without ripple | With 1 mV of ripple |
|---|---|---|---|
| 1e-4 | 457 | -0.0238 deg | 0.1093 deg |
| 1e-5 | 725 | 0.0020 deg | 0.0148 deg |
| 3e-6 | 950 | 0.0020 deg | 0.0148 deg |

At 4 kHz a period is 37 times as long, and 1e-4 lets the error of each step add up over it. The
deck therefore sets reltol to 1e-5 whenever the excitation is below 100 kHz, at the cost of 60%
more time points in the 4 kHz runs, and keeps 1e-4 at 150 kHz, where the table above holds.

`make reltol-check` runs the channel at the three corners with reltol at 1e-5 on a copy of the tree,
outside CI, for a later change of the deck.
