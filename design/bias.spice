* miclockin bias: NMOS bias diode, held DAC reference sink and gate-line filter, VMID, VREF and the sampled VREFH
.subckt bias VDD VSS IBIAS HOLD IDREF VG VMID VREF VREFH

* bias line
XMD IBIAS IBIAS VSS VSS sg13_lv_nmos w=16u l=8u ng=4
* every NMOS current source in the channel is 4u/8u fingers on this line, 2.5 uA each, large for low 1/f noise
XCBN IBIAS VSS cap_cmim w=58u l=58u
* 5 pF holds the line against the tails' kicks
* The line has no series filter resistor, because its thermal noise would pass to the DAC below the corner.

* HOLD complement for both samples
XHINV HOLDB HOLD VDD VSS sg13g2_inv_1

* DAC reference sink
* The sink's gate is sampled with VREF, so IBIAS ripple at a low excitation frequency stays out of the
* readings. Its devices are thick-oxide, because the kit's hv models draw no gate current and the held
* gate keeps its charge (see the note on holding the DAC gate line).
XMCT PCOPY IBIAS CCOPY VSS sg13_lv_nmos w=8u l=8u ng=2
XMCB CCOPY IBIAS VSS VSS sg13_lv_nmos w=8u l=8u ng=2
* 2.5 uA copy of IBIAS, two bias fingers in series with two more: four times one finger's area for matching
* and 1/f noise, and the series pair takes a third off the pull of its drain voltage
XMPD PCOPY PCOPY VDD VDD sg13_lv_pmos w=16u l=8u ng=4
XMPM SINKD PCOPY VDD VDD sg13_lv_pmos w=16u l=8u ng=4
* W/L of 2 keeps Vsg near 0.55 V, so the mirror keeps 0.34 V across it at slow, -20 C and 1.08 V
XMHD SINKD SINKD VSS VSS sg13_hv_nmos w=38.4u l=10u ng=4
* hv diode at 2.5 uA, 0.74 V at slow and cold. Fingers of 9.6u, not 10u, raise the sink by 4% and take
* back what the copy loses to the lower drain voltages of the PMOS mirror and the sink.
XSKN SINKD HOLDB SINKG VSS sg13_lv_nmos w=0.3u l=0.13u
XSKP SINKD HOLD SINKG SINKD sg13_lv_pmos w=0.3u l=0.13u
* smallest practical switch pair, since its junctions are all that leak into the held gate
* The PMOS sits in a well of its own on the diode, so its drain junction has no voltage across it.
XCSK SINKG VSS cap_cmim w=129u l=129u
* 25 pF, kT/C 13 uV, which moves the sink by 0.02%
XMRS IDREF SINKG VSS VSS sg13_hv_nmos w=120u l=10u ng=12
* three times the diode, 7.5 uA into thirty DAC reference units, so full code mirrors it once
* 1200 um2 of gate for 1/f noise and matching against the diode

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
* readings. We do not hold the DAC gate line itself, because the units' gates leak 0.5 to 3.6 nA into it.
XSHN VREF HOLDB VREFH VSS sg13_lv_nmos w=2u l=0.13u
* the pair is 24 kOhm at slow and cold, so its noise while tracking stays far below Rf's
XSHP VREF HOLD VREFH VDD sg13_lv_pmos w=4u l=0.13u
* twice the NMOS width for the weaker PMOS, and the step at opening stays below 0.1 mV at every corner
* Wider switches leak more into VREFH: this PMOS gives it 21 pA at fast and hot, the NMOS 2 pA.
XCH VREFH VSS cap_cmim w=129u l=129u
* 25 pF, kT/C 13 uV. The TIA's input pair draws up to 11 pA, and with the switch's leakage VREFH moves
* 3.5 mV at most over the 8.75 ms of the longest hold at 4 kHz, a straight drift that the readings'
* segments remove.
.ends bias
