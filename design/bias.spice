* miclockin bias: NMOS bias diode, DAC reference sink and gate-line filter, VMID, VREF and the sampled VREFH
.subckt bias VDD VSS IBIAS HOLD IDREF VG VMID VREF VREFH

* bias line
XMD IBIAS IBIAS VSS VSS sg13_lv_nmos w=16u l=8u ng=4
* every NMOS current source in the channel is 4u/8u fingers on this line, 2.5 uA each, large for low 1/f noise
XCBN IBIAS VSS cap_cmim w=58u l=58u
* 5 pF holds the line against the tails' kicks
* The line has no series filter resistor, because its thermal noise would pass to the DAC below the corner.

* DAC reference sink
XMRT IDREF IBIAS SINK VSS sg13_lv_nmos w=25u l=8u ng=6
XMRB SINK IBIAS VSS VSS sg13_lv_nmos w=25u l=8u ng=6
* 7.5 uA into thirty DAC reference units, so full code mirrors it once and its noise is not multiplied
* Its drain sits 0.14 V below the bias diode's at slow and 0.27 V above at fast, and its current follows.
* Two in series take a third off that pull and halve its noise power at a few kilohertz. W 25u, not 24u,
* puts the slow LSB at 0.50 uA, so that full code still gives 6.8 uA with IBIAS 10% low.

* gate-line filter
XRG1 IDREF VGM VSS rppd w=0.5u l=116.7u
XCG1 VGM VDD cap_cmim w=223.6u l=223.6u
XRG2 VGM VG VSS rppd w=0.5u l=272.3u
XCG2 VG VDD cap_cmim w=173.2u l=173.2u
* 60 kOhm into 75 pF, then 140 kOhm into 45 pF: the slowest pole stays near 14 us (13.8 us typical), and
* IBIAS ripple at 150 kHz reaches the units at a fortieth instead of a thirteenth. The same 200 kOhm in all
* keeps the noise below the corner as it was.
* caps to VDD, so the gate line follows the supply
* Straight strips here: drawn bent, each needs its PCell's l and b, because the kit's LVS deck reads a
* bent strip at least w longer.

* VMID divider
XRM1 VDD VMID VSS rppd w=0.5u l=843u
XRM2 VMID VSS VSS rppd w=0.5u l=714u
* 433 and 367 kOhm, 200 kOhm Thevenin: the half unit's 0.26 uA would lift VMID by 52 mV, and the
* uneven split takes that back, leaving +1.5 mV at 1.2 V and 5.4 mV or less from 1.08 to 1.32 V at typical
XCM1 VMID VSS cap_cmim w=100u l=100u
XCM2 VMID VSS cap_cmim w=100u l=100u
* 2 x 15 pF to VSS, corner 27 kHz, the first of two poles between supply ripple and VREF

* VREF half-LSB shift
XRS VMID VREF VSS rppd w=1u l=389u
* 100 kOhm, the same strip as Rf, so the half unit's 0.25 uA puts VREF exactly half an LSB of TIA output above VMID
XCS1 VREF VSS cap_cmim w=129u l=129u
XCS2 VREF VSS cap_cmim w=129u l=129u
* 2 x 25 pF to VSS, corner 32 kHz, the second pole: VREF must not follow the supply at the excitation
* frequency, because the photodiode's 10 pF turns VREF ripple into input current

* VREF sample-and-hold for the TIA
* HOLD low tracks and HOLD high holds. VREF keeps its resistor and the half unit's current, and the TIA's
* input takes its level from VREFH, so that supply ripple at a low excitation frequency stays out of the
* readings. We do not hold the DAC gate line, because the units' gates leak 0.5 to 3.6 nA into it (see
* the note on holding the DAC gate line).
XHINV HOLDB HOLD VDD VSS sg13g2_inv_1
XSHN VREF HOLDB VREFH VSS sg13_lv_nmos w=2u l=0.13u
* the pair is 24 kOhm at slow and cold, so its noise while tracking stays far below Rf's
XSHP VREF HOLD VREFH VDD sg13_lv_pmos w=4u l=0.13u
* twice the NMOS width for the weaker PMOS, and the step at opening stays below 0.1 mV at every corner
* Wider switches leak more into VREFH: this PMOS gives it 21 pA at fast and hot, the NMOS 2 pA.
XCH VREFH VSS cap_cmim w=129u l=129u
* 25 pF, kT/C 13 uV. The TIA's input pair draws up to 11 pA, and with the switch's leakage VREFH moves
* 14 mV at most over the 40 ms of a 4 kHz run, a straight drift that the readings' segments remove.
.ends bias
