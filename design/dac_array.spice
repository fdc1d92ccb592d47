* miclockin DAC unit array: PMOS current units and their reference diode, drawn in common centroid
.subckt dac_array VDD IDREF VG N0 N1 N2 N3 NH

* reference diode
XREFT IDREF_M IDREF VDD VDD sg13_lv_pmos w=12u l=8u ng=30
XREFB IDREF IDREF IDREF_M VDD sg13_lv_pmos w=12u l=8u ng=30
* thirty unit-sized fingers at 7.5 uA, so full code mirrors the reference once and its noise is not multiplied
* Every unit and reference finger is two 8u devices in series, because the models stop at L of 10u.

* bit 0: 2 units
XU0_0T U0_0 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU0_0B N0 VG U0_0 VDD sg13_lv_pmos w=0.4u l=8u
* 0.25 uA unit: 6.4 um2 of gate in two 8u halves and about 0.45 V overdrive, so its 1/f and thermal noise and its mismatch stay low
XU0_1T U0_1 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU0_1B N0 VG U0_1 VDD sg13_lv_pmos w=0.4u l=8u

* bit 1: 4 units
XU1_0T U1_0 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU1_0B N1 VG U1_0 VDD sg13_lv_pmos w=0.4u l=8u
XU1_1T U1_1 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU1_1B N1 VG U1_1 VDD sg13_lv_pmos w=0.4u l=8u
XU1_2T U1_2 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU1_2B N1 VG U1_2 VDD sg13_lv_pmos w=0.4u l=8u
XU1_3T U1_3 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU1_3B N1 VG U1_3 VDD sg13_lv_pmos w=0.4u l=8u

* bit 2: 8 units
XU2_0T U2_0 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU2_0B N2 VG U2_0 VDD sg13_lv_pmos w=0.4u l=8u
XU2_1T U2_1 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU2_1B N2 VG U2_1 VDD sg13_lv_pmos w=0.4u l=8u
XU2_2T U2_2 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU2_2B N2 VG U2_2 VDD sg13_lv_pmos w=0.4u l=8u
XU2_3T U2_3 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU2_3B N2 VG U2_3 VDD sg13_lv_pmos w=0.4u l=8u
XU2_4T U2_4 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU2_4B N2 VG U2_4 VDD sg13_lv_pmos w=0.4u l=8u
XU2_5T U2_5 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU2_5B N2 VG U2_5 VDD sg13_lv_pmos w=0.4u l=8u
XU2_6T U2_6 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU2_6B N2 VG U2_6 VDD sg13_lv_pmos w=0.4u l=8u
XU2_7T U2_7 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU2_7B N2 VG U2_7 VDD sg13_lv_pmos w=0.4u l=8u

* bit 3: 16 units
XU3_0T U3_0 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_0B N3 VG U3_0 VDD sg13_lv_pmos w=0.4u l=8u
XU3_1T U3_1 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_1B N3 VG U3_1 VDD sg13_lv_pmos w=0.4u l=8u
XU3_2T U3_2 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_2B N3 VG U3_2 VDD sg13_lv_pmos w=0.4u l=8u
XU3_3T U3_3 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_3B N3 VG U3_3 VDD sg13_lv_pmos w=0.4u l=8u
XU3_4T U3_4 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_4B N3 VG U3_4 VDD sg13_lv_pmos w=0.4u l=8u
XU3_5T U3_5 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_5B N3 VG U3_5 VDD sg13_lv_pmos w=0.4u l=8u
XU3_6T U3_6 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_6B N3 VG U3_6 VDD sg13_lv_pmos w=0.4u l=8u
XU3_7T U3_7 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_7B N3 VG U3_7 VDD sg13_lv_pmos w=0.4u l=8u
XU3_8T U3_8 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_8B N3 VG U3_8 VDD sg13_lv_pmos w=0.4u l=8u
XU3_9T U3_9 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_9B N3 VG U3_9 VDD sg13_lv_pmos w=0.4u l=8u
XU3_10T U3_10 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_10B N3 VG U3_10 VDD sg13_lv_pmos w=0.4u l=8u
XU3_11T U3_11 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_11B N3 VG U3_11 VDD sg13_lv_pmos w=0.4u l=8u
XU3_12T U3_12 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_12B N3 VG U3_12 VDD sg13_lv_pmos w=0.4u l=8u
XU3_13T U3_13 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_13B N3 VG U3_13 VDD sg13_lv_pmos w=0.4u l=8u
XU3_14T U3_14 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_14B N3 VG U3_14 VDD sg13_lv_pmos w=0.4u l=8u
XU3_15T U3_15 VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XU3_15B N3 VG U3_15 VDD sg13_lv_pmos w=0.4u l=8u

* half-LSB unit into VREF
XUHT UH VG VDD VDD sg13_lv_pmos w=0.4u l=8u
XUHB NH VG UH VDD sg13_lv_pmos w=0.4u l=8u

* dummy unit
XUDT VDD VDD VDD VDD sg13_lv_pmos w=0.4u l=8u
XUDB VDD VDD VDD VDD sg13_lv_pmos w=0.4u l=8u
.ends dac_array
