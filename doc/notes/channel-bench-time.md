# Channel bench over its time budget

The first whole-channel run took 17.7 minutes at typical on one thread, against 10 minutes a corner.
It kept 123,000 time points for 0.71 ms, about 1,100 a clock period.

**Cause.** Nearly every point went to the 5 ns clock edges and the TIA's recovery after each
transmission gate switched, which reltol 1e-5 resolves finely, and every point evaluated 220 PSP
devices, 140 of them in the DAC (a switch pair on every unit and thirty reference devices).
Loosening abstol and vntol, trapezoidal integration and KLU each saved 20% or less.

**Fix.** Each bit's units share one switch pair, and the reference is one thirty-finger device,
which leaves the 32 unit instances apart for their mismatch. The demodulation clocks start at the
end of the search, ten cycles before the first reading, instead of at power-up. The run now takes
7.2 minutes at typical.

**Again, with the logic co-simulated.** With the eight-segment reading and the extracted comparator
and DAC array, the transistor channel took 17.9 minutes at typical (97,533 time points; `signoff sim
signoff/miclockin.toml channel --corner tt` on commit 67e193f, outside CI), and the
three corners with their ten mismatch samples set CI's wall time near 40 minutes on 8 cores.

**Cause.** Any XSPICE 'A' device in a circuit makes ngspice cut trtol, the truncation-error
tolerance of every device, from its default of 7 to 1 ("Reducing trtol to 1 for xspice 'A'
devices" in the log). The co-simulated search logic and its bridges are such devices, so the whole
analog channel ran with a truncation-error tolerance a seventh of the default, on top of reltol 1e-5.

**Fix.** The channel deck sets the control variable xtrtol to 7 before its transient, which keeps
the default for the whole circuit. The channel then took 11.9 minutes at typical (62,616 time
points) and 10.9 at slow, in one `signoff sim` of the channel bench at the three corners outside CI.
The phase errors moved by 0.0016 degree or less against the clean-clone CI run of commit 29ec877,
whose channel deck stood unchanged until this fix: 0.0045 against 0.0029 degree at typical, 0.0153
against 0.0146 at slow and -0.00003 against 0.0003 at fast, the size that halving reltol moved them
on the first channel. The search bench gained only 6% of its time points from the same change, so it
keeps trtol 1.
