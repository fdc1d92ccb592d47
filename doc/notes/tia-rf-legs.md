# Rf in straight legs

Rf is 389 um of 1 um rppd. The kit's rppd PCell draws bends with its b parameter, but then its l is the length of each leg, and the model adds a length for each bend from w and ps. We draw Rf instead as eight straight PCells side by side, joined by Metal1 at alternate ends, so that each leg extracts as exactly the device in the schematic and LVS merges the eight in series.

Every leg brings its own two contact heads of 35 Ohm (rzspec / w in the kit's model). Eight legs of 48.625 um would have put 490 Ohm, or 0.5%, more into Rf than the single 389 um VREF shift resistor that the half-LSB shift relies on, so each leg is 48.39 um long. The eight legs then sum to 100.61 kOhm at typical, the same as one 389 um strip.
