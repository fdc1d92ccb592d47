# Finger width sets the mirror ratios

A first cut of the drawn TIA had its tail and second-stage sink in 16 um fingers (3 and 6 of them) instead of the schematic's 4 um fingers (12 and 24), to keep the extracted netlist small. The channel's power at typical went from 199.9 to 243.2 uW, in the schematic and the extraction alike (tt, channel bench with one sensing reading, both runs of the same tree).

The kit's models do not scale a transistor's current with its total width alone. At the IBIAS line's gate voltage (0.358 V at typical, with 10 uA in the 16u/8u diode of four 4 um fingers), a 48u/8u sink gives 31.5 uA as twelve 4 um fingers and 43.6 uA as three 16 um fingers. A single 16u/8u device gives 40.9 uA against 32.9 uA for the same width in four fingers (ngspice operating points, mos_tt).

Every NMOS current source on the IBIAS line therefore keeps the diode's 4 um finger, and only devices that match nothing but each other (the input pair, and the mirror load with the second stage, which share one finger width) are drawn with wide fingers.
