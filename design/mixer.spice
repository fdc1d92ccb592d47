* miclockin hold-type mixer: transmission gate into an RC filter that holds while the clock is low
.subckt mixer VDD VSS IN CLK OUT

* local clock drivers
XIC1 CLKB CLK VDD VSS sg13g2_inv_2
XIC2 CLKT CLKB VDD VSS sg13g2_inv_2
* the PMOS gate switches one inverter delay ahead of the NMOS, the same in both mixers, so the skew cancels

* transmission gate
XTN IN CLKT X VSS sg13_lv_nmos w=8u l=0.5u
XTP IN CLKB X VDD sg13_lv_pmos w=16u l=0.5u ng=2
* 1.7 kOhm or less from 0.50 to 0.68 V at slow, -20 C and 1.08 V, under 5% of R_m

* filter
XRM X OUT VSS rppd w=1u l=194u
* R_m 50 kOhm, so its noise reaches the input as sqrt(4kT R_m)/Rf
XCM OUT VSS cap_cmim w=163u l=163u
* C_m 40 pF, R_m C_m near 2 us
.ends mixer
