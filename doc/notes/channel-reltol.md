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

## With the signal path drawn

With the signal path drawn, the 4 kHz case with 1 mV of supply ripple read 0.109 degree in CI
(commit 8901318), past its 0.1 degree row, against -0.024 without the ripple. Runs of that case at
typical with one sensing reading (`signoff sim` of the channel bench, scratch configuration, commit
8901318 with reltol changed in a copy of the tree) showed that most of it was the simulator's:

| reltol | Points a cycle | Without ripple | With 1 mV of ripple |
|---|---|---|---|
| 1e-4 | 457 | -0.0238 deg | 0.1093 deg |
| 1e-5 | 725 | 0.0020 deg | 0.0148 deg |
| 3e-6 | 950 | 0.0020 deg | 0.0148 deg |

At 150 kHz the same comparison as above, now on the drawn signal path (the three readings at each
corner at 1e-5 through `signoff sim`, scratch configuration of commit a91ece9, against CI's figures
at 1e-4 of commit 8901318), moved the phase error by up to 0.012 degree, past the 0.005 degree that
we allow a looser tolerance:

| Corner | 30 deg, 1e-4 / 1e-5 | 60 deg, 1e-4 / 1e-5 | 90 deg, 1e-4 / 1e-5 | Points a cycle at 1e-5 |
|---|---|---|---|---|
| tt | 0.0044 / 0.0021 | 0.0038 / -0.0009 | -0.0077 / -0.0034 | 549 |
| slow | 0.0054 / -0.0031 | -0.0042 / -0.0103 | -0.0037 / -0.0157 | 528 |
| fast | -0.0040 / 0.0024 | -0.0021 / 0.0050 | 0.0018 / 0.0034 | 565 |

The channel deck therefore runs at reltol 1e-5 again at every frequency. The channel's and search's
commands merge the drawn cells' parallel fingers, which more than pays for the extra time points
(note on parallel fingers merged). The search deck keeps 1e-4.

`make reltol-check` runs the channel at the three corners with reltol at 1e-6 on a copy of the tree,
outside CI, for a later change of the deck.
