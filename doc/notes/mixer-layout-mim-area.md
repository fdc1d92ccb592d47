# MIM units of the mixer limited by MIM.g

## What happened

The plan split each 40 pF C_m into four cap_cmim units of about 81.5 um a side, so that the four add up to the 163 by 163 um of the single capacitor. Each such unit has 6642 um2 of MIM, and rule MIM.g of the kit's layout rules allows at most 5625 um2 for one MIM device.

## Fix

Each C_m is six units of 66.54 by 66.54 um, 26565 um2 in all, 0.013% under the single capacitor. The twelve units form two rows of six in a checkerboard, so I and Q keep one centroid and the array is its own mirror image with I and Q swapped. The kit's maximal KLayout deck finds no MIM.g error in the drawn pair. Six units carry more edge than one plate, so C_m grew from 39.88 to 39.91 pF in the kit's typical model, and the four R_m segments add six contact heads, 50.12 kOhm against 49.91 (ngspice operating point and AC runs of the bare devices, 2026-12-23). The schematic mixer bench now gives a time constant of 2.050 us at typical, against 2.04 us before the split (`signoff sim signoff/miclockin.toml mixer --corner tt --samples 0`, 2026-12-23).
