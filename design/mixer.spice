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
XRMI1 XI RMI1 VSS rppd w=1u l=48.5u
XRMI2 RMI1 RMI2 VSS rppd w=1u l=48.5u
XRMI3 RMI2 RMI3 VSS rppd w=1u l=48.5u
XRMI4 RMI3 OUTI VSS rppd w=1u l=48.5u
* R_m 50 kOhm, so its noise reaches the input as sqrt(4kT R_m)/Rf
* Four quarters of 194u in series, interleaved with Q's in one row.
XCMI1 OUTI VSS cap_cmim w=66.54u l=66.54u
XCMI2 OUTI VSS cap_cmim w=66.54u l=66.54u
XCMI3 OUTI VSS cap_cmim w=66.54u l=66.54u
XCMI4 OUTI VSS cap_cmim w=66.54u l=66.54u
XCMI5 OUTI VSS cap_cmim w=66.54u l=66.54u
XCMI6 OUTI VSS cap_cmim w=66.54u l=66.54u
* C_m 40 pF, R_m C_m near 2 us
* Six units, since the kit's MIM.g rule stops one MIM at 5625 um2. Together 26565 um2, 0.013% under 163u square.

* Q mixer, the same devices
XIC1Q CLKBQ CLKQ VDD VSS sg13g2_inv_2
XIC2Q CLKTQ CLKBQ VDD VSS sg13g2_inv_2
XTNQ IN CLKTQ XQ VSS sg13_lv_nmos w=8u l=0.5u
XTPQ IN CLKBQ XQ VDD sg13_lv_pmos w=16u l=0.5u ng=2
XRMQ1 XQ RMQ1 VSS rppd w=1u l=48.5u
XRMQ2 RMQ1 RMQ2 VSS rppd w=1u l=48.5u
XRMQ3 RMQ2 RMQ3 VSS rppd w=1u l=48.5u
XRMQ4 RMQ3 OUTQ VSS rppd w=1u l=48.5u
XCMQ1 OUTQ VSS cap_cmim w=66.54u l=66.54u
XCMQ2 OUTQ VSS cap_cmim w=66.54u l=66.54u
XCMQ3 OUTQ VSS cap_cmim w=66.54u l=66.54u
XCMQ4 OUTQ VSS cap_cmim w=66.54u l=66.54u
XCMQ5 OUTQ VSS cap_cmim w=66.54u l=66.54u
XCMQ6 OUTQ VSS cap_cmim w=66.54u l=66.54u
.ends mixer
