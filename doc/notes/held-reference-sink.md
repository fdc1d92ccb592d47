# Holding the DAC reference sink

With only VREF sampled, 10 nA of IBIAS ripple at 4 kHz still moved the DAC current by about 4.5 nA
during the readings. The hold bench put 4.65 nA of 4 kHz input current at the TIA output when held
at typical (4.42 nA at slow, 4.83 nA at fast, commit 35dd533), against about 0.12 nA that the
project's row on IBIAS ripple at 4 kHz allows (0.05 degree at 100 nA peak).

**Cause.** The reference sink's gate sat on the IBIAS line, and at 4 kHz the gate line's two RC
sections pass the ripple to the units almost unfiltered. Holding the gate line itself fails, because
the units' thin-oxide gates leak nanoamperes into it (see the note on holding the DAC gate line).

**Fix.** The sink is now a thick-oxide NMOS whose gate is sampled on its own 25 pF while HOLD is
high. An operating point of one sg13_hv_nmos at 0.8 V gate, 10u by 10u, at tt, slow and fast and at
-20, 27 and 85 C gave a gate current of exactly zero (a scratch deck outside CI). While HOLD is low
the gate tracks an hv diode fed from a copy of IBIAS.

| Device | Size | Why |
|---|---|---|
| lv NMOS copy | two W 8u L 8u, ng 2, in series | 2.5 uA from the bias line, four fingers' area for matching |
| lv PMOS diode and mirror | W 16u L 8u, ng 4 | Vsg near 0.55 V, so the mirror keeps 0.34 V at slow, -20 C and 1.08 V |
| hv NMOS diode | W 38.4u L 10u, ng 4 | 0.74 V at slow and cold; 9.6u fingers raise the sink by 4% |
| switch | lv NMOS and PMOS, W 0.3u L 0.13u | smallest pair, its junctions are all that leak into the gate |
| hold capacitor | cap_cmim 129u by 129u, 25 pF | kT/C 13 uV, 0.02% of the sink |
| hv NMOS sink | W 120u L 10u, ng 12 | three times the diode, 7.5 uA |

The first version had the PMOS switch's well on VDD, and its drain junction pulled the held gate up
by 2.37 mV over 40 ms at fast. With the well on the diode's side of the switch that junction has no
voltage across it, and the droop fell to 0.50 mV (hold bench at fast, the first run on an
uncommitted copy of commit e5c600a with the well on VDD).

An operating point of the bias block and the unit array at full code and 1.08 V (a scratch deck
outside CI) gives 6.91 uA at slow and -20 C with IBIAS at 9 uA, against 6.82 uA with the old
sink, and 7.86 uA at typical and 10 uA against 7.69 uA. The search at typical and nominal now ends
at code 9 with 0.20 uA left (4.80 uA from the DAC).

The copy chain adds mismatch. Every search row at slow still holds (`signoff sim
signoff/miclockin.toml search --corner slow -j 2`, commit e5c600a), but with less room:

| Row | Before (CI run of commit fdb64e6) | Held sink |
|---|---|---|
| residual_dc | -0.07 to +0.06 uA | -0.65 to +0.81 uA |
| residual_ibias_low | 0.62 to 0.78 uA | 0.30 to 0.77 uA |
| residual_4k | not run | -0.67 to +0.86 uA |
| search_ripple | 1.44 mV | 1.44 mV |
| search_ripple_4k | not run | 0.00003 mV |

With IBIAS at 9 uA the sigma of the DAC current at full code rose from 0.026 to 0.067 uA at -20 C
and from 0.020 to 0.053 uA at 85 C, while the mean left fell from 0.70 and 0.68 to 0.57 and 0.46 uA.
At nominal bias the slow LSB is now near 0.51 uA, 5 uA lies close to the threshold between codes 9
and 10, and the samples split between the two codes, which is what widens residual_dc. Larger copy
devices would take back part of the sigma, and we have not tried them.

The hold bench with the held sink (`signoff sim` with a scratch configuration without the project's
rows, commit e5c600a):

| Figure | tt | slow | fast |
|---|---|---|---|
| sink gate step at the hold's opening | -1.2 uV | -0.7 uV | -2.5 uV |
| sink gate droop over 40 ms | +19.4 uV | -2.5 uV | +0.50 mV |
| VG droop over 40 ms | -54 uV | +8 uV | -1.50 mV |
| 1 mV supply ripple, held | 0.27 nA | 0.40 nA | 0.21 nA |
| 10 nA IBIAS ripple, tracking | 4.29 nA | 4.09 nA | 4.41 nA |
| 10 nA IBIAS ripple, held | 0.0041 nA | 0.0035 nA | 0.0049 nA |

At fast the 0.5 mV droop moves the sink by about 0.6% over a whole 4 kHz run, a slow drift like
that of VREFH.

The channel bench at 4 kHz and 100 nA peak, with the 30-degree reading only (`--at fexc=4e3 --at
amp=1e-7 --at sensing=1`, typical, a scratch configuration without the project's rows):

| Run | Old sink (copy of commit 0644fd2) | Held sink (e5c600a) |
|---|---|---|
| no ripple | -0.1612 deg, code 9 | -0.1633 deg, code 9 |
| 10 nA peak on IBIAS, 45 degrees | +0.9677 deg, code 10 | -0.1607 deg, code 9 |

The ripple now moves the phase by 0.003 degree. The row on IBIAS ripple at 4 kHz still fails,
because the 4 kHz reading at 100 nA peak is 0.16 degree off without any ripple, with either sink.
That error does not come from the sink, and it is still open.

The copy chain costs noise while the gate tracks. The noise bench, which keeps HOLD low, gives
1.276 pA/rtHz at 100 kHz against 1.257 (the row allows 1.5), but its precision estimate rose from
0.198 to 0.303 degree (typical, 85 C, full code, commits 0644fd2 and e5c600a). At 5 kHz and code 10
the input noise rose from 2.77 to 4.54 pA/rtHz (a scratch copy of the noise bench with its point at
5 kHz, outside CI). Its largest parts are the PMOS mirror, the hv diode, the NMOS copy and the
switch, and these are frozen while HOLD is high. Taking their parts out of the sum of squares
leaves about 2.8 pA/rtHz, and the sink's own part is small (0.078 of 0.444 uV/rtHz at the output).
The noise bench and the model's precision readings still take their spectrum with HOLD low, because
a held node has no DC path for the operating point, so they now overstate the noise of a reading.
