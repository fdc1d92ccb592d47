# DRC of the first TIA layout

The first TIA layout matched the schematic at once but failed four DRC rules, all from rows of separately placed PCells.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| pSD.b | between the PMOS units | Each PMOS PCell brings its own pSD, which reaches 0.24 um past its active area, so two units 0.5 um apart leave a pSD notch narrower than 0.31 um. | One pSD rectangle over the whole PMOS row, 0.3 um past every active area. |
| M1.b | well and substrate taps | A tap's Metal1 stuck 0.08 um out of the 0.44 um supply line beside the source strips that end in it, which left Metal1 notches. The bias rows' drain strips also came within 0.13 um of the next row's VSS line. | The supply lines are 0.7 um wide and cover the taps' Metal1. The bias rows are 8.4 um apart instead of 8.0. |
| M2.b | D2 and OUT under the mirror | The pads of the stacks on the D2 and OUT lines were 0.1 um apart where a pair drain and a second-stage drain fall within 0.35 um in x. | D1, D2 and OUT lines 0.75 um apart instead of 0.6. |
| V2.c1 | input pair gate stubs | A 0.2 um Metal2 stub ending on a Via2 gives it 0.005 um of end cap. | A 0.29 um Metal2 pad at each stub's end. |
