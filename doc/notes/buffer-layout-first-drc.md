# First DRC of the drawn followers

The first drawing of the follower pair had one substrate tie under the tail rows and one between the two tail rows. The kit's DRC (`signoff run signoff/buffer.toml --only drc`) gave two kinds of error.

**LU.b, NMOS too far from a substrate tie.** The deck wants every N+ active area within 20 um of a substrate tie. The upper input pair row sat 23 to 27 um above the tie between the tail rows, so all of it was out of reach (the deck marks each side's row at its middle). A horizontal rail of Metal1 cannot cross a channel where stubs run from both rows, but it fits in the gap between the lower row's tracks and the upper row's tracks, where no stub passes. We put a third VSS rail over a substrate tie there, between the middle and upper pair rows. The cell grew 0.8 um in height.

**M1.b, a 5 nm notch at the dummies' gate links.** Each dummy's gate contact is joined on Metal1 to the outer strip of its row. The link was drawn from the strip's left edge to the contact, which on the far end of a row left it 5 nm short of the strip's own extension. The link now runs from the strip's centre to the contact, and the extension covers the rest.

After both changes the next `signoff run signoff/buffer.toml` gave DRC 0 errors, LVS matched, and SIGNOFF PASS.
