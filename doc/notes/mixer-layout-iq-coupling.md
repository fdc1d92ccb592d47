# Coupling between OUTI and OUTQ in the mixer layout

## What happened

The first extraction of the drawn pair (`signoff extract signoff/mixer.toml mixer`, 2026-12-23) showed 63 fF between OUTI and OUTQ, against 115 fF from each to VSS and 39.9 pF of MIM on each. The checkerboard puts every I unit next to Q units, and above and below the array the near and far Metal4 tracks of the two nets ran side by side, 0.7 um apart.

## Cause and fix

We moved the far tracks out to 2.7 um from the near ones, which costs 2.3 um of height on each side, and the coupling fell to 41 fF. With the far tracks 7.7 um away it was still 36 fF, and with 8 um instead of 4 um between the MIM units as well it fell to 4.5 fF, so most of the rest is between neighbouring units across the gaps. Those wider gaps made the block 14% larger, and TopMetal1 shields on VSS in the 4 um gaps left the extracted coupling unchanged, so the gaps stay at 4 um. The 41 fF is 0.1% of C_m.

The channel's phase error at typical, with one sensing reading and no model, was -0.0038 deg with the 63 fF layout, -0.0005 deg with the present one and +0.0032 deg with the schematic mixers (`signoff run signoff/mixer.toml` and `signoff sim signoff/mixer.toml channel --corner tt --samples 0 --schematic`, 2026-12-23). All three lie within 0.007 deg of each other, against the specification's limit of 0.3 deg.
