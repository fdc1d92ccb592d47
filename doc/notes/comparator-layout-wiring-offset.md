# Comparator offset from the first layout's wiring

## What happened

The first drawn comparator had its input pair in one row of fingers (AA BB BB AA, dummies at the ends), dp and dn on two Metal2 buses stacked over the pair, the latch cross-coupled by two wires at different heights, and the clock buffer at the left end of the cell row, next to the first buffer on on. It was DRC clean and matched the schematic, but the nominal die came out at 4.65 mV of offset on the extracted netlist at slow and -20 C, against 0.90 mV for the schematic.

## Cause

We replaced each mirror pair of extracted wiring capacitors (on with op, dp with dn, INP with INN) by its mean, one pair at a time, and reran the nominal die. With every pair averaged the offset went back to 0.74 mV, the figure without any wiring capacitance, and two pairs explained almost all of the rest:

- clki coupled 0.26 fF into on and 0.16 fF into op. The clock buffer sat beside on's first buffer, and clki's Metal4 came down past on's wire. Averaging that pair alone brought the offset from 4.65 to 2.62 mV, about 20 mV per fF.
- dp had 0.19 fF more than dn to nets that stand still during a decision (VSS, VDD, INP and INN). Its bus ran lower, nearer the pair, and its riser was longer. That cost about 2 mV, or 10 mV per fF on the nodes that integrate the input current.

The total capacitance of dp and of dn agreed within 0.01 fF, so comparing net totals would not have shown either cause.

## Fix

The layout was redrawn as its own mirror image, with on and op, dp and dn, INP and INN trading places across the axis:

- The input pair became a cross-quad of two rows (B A below, A B above), so both devices keep one centroid.
- dp and dn, and on and op, cross the axis in 45 degree doglegs. Only the short slanted part of one net in each pair is on Metal3. dp takes it between the pair's rows and op takes it in the latch, so the two bridges pull the offset in opposite directions.
- The clock buffer moved to a row of its own under the tail switch, and clki runs on Metal4 up both sides of the core.

The nominal offset is now 0.98 mV at slow and -20 C and 1.13 mV at 85 C, against 0.90 and 0.98 mV for the schematic. The runs are `signoff sim signoff/comparator.toml comparator --corner slow --at temp=-20 --samples 0`, and the same at temp=85, each with and without `--schematic`.
