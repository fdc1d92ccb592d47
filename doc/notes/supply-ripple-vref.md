# Supply ripple at the excitation frequency

The LED driver beside the block switches at the excitation frequency, so its supply ripple is
synchronous with the signal and survives both the clock inversion and the reference-minus-sensing
difference. With 1 mV peak on VDD at 150 kHz, 45 degrees from the excitation, the typical corner's
error moved from 0.012 to 0.19 degree.

**Cause.** An .ac run of the channel with the mixers held on gave 0.75 mV of TIA output for 1 mV on
VDD. VMID was a plain divider decoupled half to each rail, and VREF was decoupled half to VDD, so
VREF carried half of the ripple. The summing node follows VREF, and the photodiode's 10 pF to ground
turns 0.5 mV at 150 kHz into 4.7 nA of input current, which the TIA adds to the signal. The DAC's
gate line follows VDD (0.004 of the ripple between them) and added nothing of note.

**Fix.** VMID's divider is 433 and 367 kOhm (200 kOhm Thevenin; the uneven split cancels the half
unit's 0.25 uA at 1.2 V) with 30 pF to VSS, and VREF's 50 pF goes to VSS as well, which puts two poles
near 30 kHz between the supply and VREF. The same .ac run gives 0.029 mV at the TIA output for 1 mV
on VDD. The channel bench carries the case as a parameter (`ripple`, `ripple_phase`), and the row
phase_supply_ripple holds it to 0.1 degree at typical.
