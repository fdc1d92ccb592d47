# A braced expression after a division in a B-source

The first channel runs with a frequency error read the same 130-degree error with and without the
LED driver's restart. The restart itself worked: the sampled tick count held 172.0009 from the
first release to the next. The modulation after each release was 20 degrees off at 150 kHz and
wandered with the run.

**Cause.** The LED-driver source divided by a braced expression, `.../{4*fexc}`. ngspice 45 does not
take the braced expression as one operand after a division: `v = 1/{2*x}` with x = 3 gives 1.5, where
`v = 1/{x}` gives 0.333. The restart time came out as the tick count over 4 times fexc, some 6e6
seconds, and the sine of it carried no trace of the restart.

**Fix.** The source multiplies by a parenthesised brace, `*({tper/4})`. No other deck divides by a
braced expression.
