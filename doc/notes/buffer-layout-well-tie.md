# Well ties for the wide mirror units

The first drawing with 32 um mirror units kept the well tie above the mirror row only, as before. The kit's DRC (`signoff run signoff/buffer.toml --only drc`) gave 12 LU.a errors, one on each mirror unit.

**Cause.** LU.b passes an N+ area that reaches a substrate tie in part, but LU.a wants every part of a P+ area in the well within 20 um of a well tie. The lower ends of the 32 um units were that far from the rail above them.

**Fix.** The mirror row faced up, with its gates and drains above it, and a second VDD rail over a well tie ran below it, at the top of the channel over the input pair. D1 and OUT then had one track in each channel, joined on Metal3 spines. The next DRC run gave zero errors.

The present drawing has 8 um mirror fingers in two rows, one on each side of a single VDD rail, so no part of the mirror is more than 9 um from its well tie. For the NMOS we keep every part within 20 um of a substrate tie as well, although the kit's LU.b check would pass an active area that a tie reaches only in part. A third VSS rail therefore runs between the tracks of the two input pair rows.
