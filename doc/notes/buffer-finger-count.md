# Wide fingers in the followers

Magic extracts every finger as a device of its own, and the channel bench's run time grows with the number of devices. With fingers of 4 and 8 um the extracted follower pair had 116 devices against the 10 of its schematic.

We now draw each input pair and mirror device as two fingers, of 24 and 32 um, and each tail as one finger of 32 um. `signoff extract signoff/buffer.toml buffer` on 2026-12-23 gave 26 devices, 13 for each follower with its two end dummies in each row. The sizes are unchanged, but a finger that wide is beyond the 10 um that the kit's models are specified for.

Each tail lies on its side under its input pair, so the cell stays at 74.4 x 74.1 um (5511 um2 against 5835 um2 before). In the same run of `signoff run signoff/buffer.toml`, the phase margin with the extracted pair was 76.5, 75.9 and 77.4 degrees at typical, slow and fast, within 0.06 degree of the schematic's.
