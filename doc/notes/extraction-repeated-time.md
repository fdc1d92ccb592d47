# Extraction refusing a repeated time point

A channel run at another signal amplitude printed no phase: the extraction stopped with "time does
not increase". wrdata printed eleven significant digits, and two time points a few femtoseconds apart
near a strobe edge, where the breakpoint comb crowds the steps, came out with the same time.

**Fix.** The bench sets numdgt to 15 before wrdata, which gives sixteen digits. The extraction takes a
repeated time, since a pair of points with one time spans nothing and adds nothing to a window's
mean, and still refuses time that goes backwards. tests/cases/data_time_repeated.txt holds such a
pair with a jump in value and must give the hand-worked figures of outputs_ok.txt.
