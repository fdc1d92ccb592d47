* miclockin I and Q hold-type mixers, one matched pair: transmission gate into an RC filter that holds while its clock is low
.subckt mixer VDD VSS IN CLKI CLKQ OUTI OUTQ

* I mixer: local clock drivers
XIC1I CLKBI CLKI VDD VSS sg13g2_inv_2
XIC2I CLKTI CLKBI VDD VSS sg13g2_inv_2
* the PMOS gate switches one inverter delay ahead of the NMOS, the same in both mixers, so the skew cancels

* I mixer: transmission gate
XTNI IN CLKTI XI VSS sg13_lv_nmos w=8u l=0.5u
XTPI IN CLKBI XI VDD sg13_lv_pmos w=16u l=0.5u ng=2
* 1.7 kOhm or less from 0.50 to 0.68 V at slow, -20 C and 1.08 V, under 5% of R_m

* I mixer: filter
XRMI XI OUTI VSS rppd w=1u l=194u
* R_m 50 kOhm, so its noise reaches the input as sqrt(4kT R_m)/Rf
XCMI OUTI VSS cap_cmim w=163u l=163u
* C_m 40 pF, R_m C_m near 2 us

* Q mixer, the same devices
XIC1Q CLKBQ CLKQ VDD VSS sg13g2_inv_2
XIC2Q CLKTQ CLKBQ VDD VSS sg13g2_inv_2
XTNQ IN CLKTQ XQ VSS sg13_lv_nmos w=8u l=0.5u
XTPQ IN CLKBQ XQ VDD sg13_lv_pmos w=16u l=0.5u ng=2
XRMQ XQ OUTQ VSS rppd w=1u l=194u
XCMQ OUTQ VSS cap_cmim w=163u l=163u
.ends mixer
