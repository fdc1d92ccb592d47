# Residual read as zero once Rf was split

The channel and search decks read the DC current left at the input from Rf's own current, `@n.xdut.xtia.xrf.nr1[ibody]`. Once Rf was drawn as eight legs (XRF1 to XRF8 in the schematic, numbered devices in the extraction), that device no longer existed, and ngspice printed residual_ua = 0 and idac_ua = 5 with no error or warning (channel bench, tt, scratch configurations of commits 45a2278, which split Rf, to 7003f0d). residual_dc would have passed on a figure that was never measured.

The decks now carry a replica of Rf, eight rppd legs of the same size from the kit's models at the same corner and temperature, held at 20 mV. Rf's current is the mean voltage across the real Rf (TIA output less summing node) times the replica's conductance. The replica has its own mismatch sample, which adds about 0.75% of the residual, 0.01 uA at most. Nothing in the decks probes a device inside a drawn block by name any more.
