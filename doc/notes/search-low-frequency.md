# The search below 20 kHz

The comparator's input filter, two sections of 1 MOhm and 4.5 pF with poles near 35 kHz, brings the
TIA's 150 kHz signal down to about 2 mV at a strobe (note "Excitation ripple on the comparator input
during the search"). At 4 kHz it passes nearly all of the 40 mV peak, against a 25 mV half-LSB step,
so a search run with the light modulated would round on the signal's phase at each strobe.

We looked at three ways out.

- A comparator filter switched to a lower corner by a mode input. A 16-fold cut at 4 kHz needs poles
  near 1 kHz, so each section grows from 4.5 pF to about 160 pF (over 0.1 mm2 of MIM for the two), or
  its resistor to 35 MOhm, and a trial must then wait about 800 us instead of 50 us.
- Strobes placed by the logic at a fixed phase of the excitation. The signal then adds the same
  voltage at every strobe, but that voltage depends on the unknown luminescence phase and can reach
  the full 40 mV, so it is an offset of up to most of an LSB, not a cure.
- The LED held at its mean light through the search. The search only needs the photodiode's DC, and
  for a film that responds linearly the mean of the modulated light is the light at the mean drive.
  Nothing is added to the channel, the search keeps its 50 us trials at every frequency, and the
  signal at the comparator is zero by construction.

We took the third. The logic's RESTART output, which the frequency-error calibration needs anyway, is
high from reset until three cycles before the first reading, and the LED driver holds its light at the mean
while RESTART is high. The channel and search benches model exactly that: the photodiode's AC part is
multiplied by the inverse of RESTART as the co-simulated logic drives it.

The duty this puts on the LED driver is a steady mean current for the search (the 230 us from reset to the last strobe), and for one excitation cycle at every restart. The search
bench keeps a case with the light modulated (held = 0), in which the filter alone must keep the 150 kHz
ripple under a tenth of the half-LSB step (row search_ripple).
