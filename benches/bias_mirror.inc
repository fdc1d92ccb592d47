* miclockin benches: the bias current into the IBIAS pin, as the LED driver's reference would give it

* A long PMOS mirror, quiet at low frequencies, copies current into the pin. Each side is two 8u
* devices in series, because the models stop at L of 10u. The input side runs from VDDB; the
* output side from VDDO, so that a bench can read the bias current at that supply.
*   current       DC bias current; the datasheet's tolerance is plus and minus 10% of 10 uA
*   ripple        peak ripple current added at the pin, at the excitation frequency
*   ripple_phase  the ripple's phase in degrees against the photodiode's modulation
*   freq          the excitation frequency
.subckt bias_mirror ibias vddb vddo current=10u ripple=0 ripple_phase=45 freq=150k
IREF nref 0 {current}
XPB1T nrefm nref vddb vddb sg13_lv_pmos w=16u l=8u ng=4
XPB1B nref nref nrefm vddb sg13_lv_pmos w=16u l=8u ng=4
XPB2T ibiasm nref vddo vddo sg13_lv_pmos w=16u l=8u ng=4
XPB2B ibias nref ibiasm vddo sg13_lv_pmos w=16u l=8u ng=4
* the ripple goes straight into the pin, so its size and phase there are exactly the parameters'
IRIPPLE vddo ibias sin 0 {ripple} {freq} 0 0 {ripple_phase}
.ends bias_mirror
