# Holding the DAC gate line

At a 4 kHz excitation the gate line's two RC sections pass IBIAS ripple to the DAC units almost
unfiltered, so we meant to hold VG on its 45 pF to VDD during the readings, with a switch between the
second filter resistor and VG. On a scratch copy of the bias block with that switch (kit transmission
gate, NMOS 2u and PMOS 4u at L 0.13u), the hold bench at typical showed VG rising 50.6 mV in the first
2 ms held, and the TIA output moving 105 mV with it, so the DAC current fell by about 1 uA in 2 ms
(bias block of commit d78341d with the switch added, droop run cut to 2 ms, outside CI). A 4 kHz run
holds for 40 ms.

**Cause.** The kit's lv models carry gate tunnelling (oxide near 2 nm), and the DAC units have about
200 um2 of gate at 0.8 V. An operating point of the front end at code 10 with 5 uA (a scratch deck,
outside CI) put 1.37 nA into VG from the units' gates at typical, 0.50 nA at slow and 3.56 nA at
fast. On 45 pF that is 30 mV a millisecond at typical. Keeping VG within a few millivolts for 40 ms
would take tens of nanofarads. Holding the reference sink's gate instead fails the same way: its two
25u by 8u devices draw 0.19 nA at typical and 0.85 nA at fast. The TIA's input pair draws only 4.5 pA
at typical and 11 pA at fast, because it runs in weak inversion on a third of that area.

**Fix.** Only VREF is sampled. A transmission gate feeds VREFH on its own 25 pF to VSS, and the TIA's
non-inverting input sits on VREFH. The gate line is not held and keeps tracking, so 10 nA of IBIAS
ripple at 4 kHz is not rejected. The hold bench at each corner (`signoff sim` with a scratch
configuration without the project's rows, commit 35dd533) gives:

| Figure | tt | slow | fast |
|---|---|---|---|
| VREFH step at the hold's opening | 36.9 uV | 28.0 uV | 54.1 uV |
| VREFH droop over 40 ms | -6.03 mV | -2.52 mV | +13.59 mV |
| 1 mV supply ripple, tracking | 3.20 nA | 2.47 nA | 3.94 nA |
| 1 mV supply ripple, held | 0.74 nA | 0.98 nA | 0.57 nA |
| 10 nA IBIAS ripple, tracking | 4.17 nA | 4.02 nA | 4.27 nA |
| 10 nA IBIAS ripple, held | 4.65 nA | 4.42 nA | 4.83 nA |

Ripple figures are the 4 kHz part of the TIA output as input current. What is left of the supply
ripple when held comes from the DAC and bias together: with both on a quiet supply it falls to
0.02 nA (scratch run at typical).

**A lever we did not take.** The kit's hv models draw no gate current (an operating point of one
device), so a held reference built on hv devices would not droop, for example an hv sink at IDREF
whose gate is held. It needs its own mirror from the bias line and a new sizing of the DAC's full
scale and noise, and we have not tried it.
