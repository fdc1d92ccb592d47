* miclockin benches: replica of Rf's eight legs at 20 mV

* The extracted TIA numbers its devices, so Rf's own current cannot be probed by name. The bench
* divides the voltage across Rf by the replica's resistance at the same corner, temperature and
* die. The replica's mismatch adds about 0.75% of the residual, 0.01 uA at most.
VRFR rfr 0 20m
XRFR1 rfr rfr1 0 rppd w=1u l=48.39u
XRFR2 rfr1 rfr2 0 rppd w=1u l=48.39u
XRFR3 rfr2 rfr3 0 rppd w=1u l=48.39u
XRFR4 rfr3 rfr4 0 rppd w=1u l=48.39u
XRFR5 rfr4 rfr5 0 rppd w=1u l=48.39u
XRFR6 rfr5 rfr6 0 rppd w=1u l=48.39u
XRFR7 rfr6 rfr7 0 rppd w=1u l=48.39u
XRFR8 rfr7 0 0 rppd w=1u l=48.39u
