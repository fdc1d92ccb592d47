# Finger widths in the followers

The kit's lv MOS models are specified for fingers of 0.15 to 10 um (header of the kit's lv MOS corner library). An earlier drawing of the follower pair had two fingers of 24 um for each input pair device, two of 32 um for each mirror device and one of 32 um for each tail, to keep the extracted netlist small. Those fingers were out of the models' range.

The tail also sits on the IBIAS line, and the kit's models give a wide finger more current than the same width in the bias diode's 4 um fingers (see the note Finger width sets the mirror ratios). In an operating point of the buffer bench's circuit at typical, the I follower's tail carried 32.7 uA as one 32 um finger and 20.0 uA as eight 4 um fingers, where the design asks for 20 uA (ngspice on the schematic, 2026-12-23).

We now draw every finger within the range, with the sizes unchanged.

| Device | Drawn | Arrangement in each follower |
|---|---|---|
| XM1, XM2 (48u/4u) | six fingers of 8 um each | twelve single-finger units in two rows, ABBAAB and BAABBA, a dummy at each row end |
| XM3, XM4 (64u/4u) | eight fingers of 8 um each | sixteen single-finger units in two rows, ABBAABBA and BAABBAAB, dummies on VDD at the row ends |
| XM5 (32u/8u) | eight fingers of 4 um | four units of two fingers in two rows |

`signoff extract signoff/buffer.toml buffer` gives 88 devices, 44 for each follower with its eight dummies. The first drawing, with 4 um pair fingers, had 116, and the wide-finger drawing 26. The channel's and search's commands merge these fingers again before they simulate (note on parallel fingers merged in the channel's runs). The cell is 114.2 x 58.9 um (6729 um2, against 5511 um2 for the wide-finger drawing).

Phase margin and static offset of the I follower in the buffer bench, with 10 pF on each output, from `signoff sim signoff/buffer.toml buffer --corner tt,slow,fast --samples 0` on the extracted pair and with `--schematic`, on 2026-12-23. The last two columns are the same generated decks with the earlier finger counts in the schematic.

| Corner | Phase margin, extracted | Phase margin, schematic | Offset, extracted | Offset, schematic | Phase margin, earlier fingers | Offset, earlier fingers |
|---|---|---|---|---|---|---|
| tt | 78.43 deg | 78.46 deg | 3.64 mV | 3.64 mV | 76.43 deg | 0.50 mV |
| slow | 77.96 deg | 78.00 deg | 0.08 mV | 0.08 mV | 75.88 deg | -3.05 mV |
| fast | 79.14 deg | 79.18 deg | 8.32 mV | 8.32 mV | 77.35 deg | 5.02 mV |

The offset moved by about 3 mV at every corner. At typical, the tail alone accounts for 1.2 mV of it and the narrower pair and mirror fingers for the rest. The chopped readings remove a static offset of the followers (miclockin datasheet, From the 0.18 um technique to 1.2 V).
