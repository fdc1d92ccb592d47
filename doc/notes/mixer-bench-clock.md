# Mixer bench clocked at twice the excitation frequency

The first mixer bench gave a clocked offset of +10.7 mV on I and +1.7 mV on Q, against 0.1 mV once
mended. Its clocks were PWL sources repeated from the first falling edge, and the repeat took the
span of the listed points, half a period, as its period. Each mixer then tracked for a few
nanoseconds in every half period.

**Fix.** Both clocks are pulse sources that start high and go low at the first edge for half a
period, Q a quarter period later. The offsets are now -0.11 mV on both at typical.
