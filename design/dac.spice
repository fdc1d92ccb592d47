* miclockin DC-cancelling current DAC: unit array with steering switches and bit drivers
.subckt dac VDD VSS D0 D1 D2 D3 OUT HALF IDREF VG

* unit array
XARRAY VDD IDREF VG N0 N1 N2 N3 NH dac_array

* bit drivers
* a set bit pulls its output switch's gate low, so a set bit turns its units on
XIB0 DB0 D0 VDD VSS sg13g2_inv_1
XIT0 DT0 DB0 VDD VSS sg13g2_inv_1
XIB1 DB1 D1 VDD VSS sg13g2_inv_1
XIT1 DT1 DB1 VDD VSS sg13g2_inv_1
XIB2 DB2 D2 VDD VSS sg13g2_inv_1
XIT2 DT2 DB2 VDD VSS sg13g2_inv_1
XIB3 DB3 D3 VDD VSS sg13g2_inv_1
XIT3 DT3 DB3 VDD VSS sg13g2_inv_1

* output and dump switches
* one 0.3u finger a unit, 0.3u long to keep their off leakage far below a nanoampere when fast and hot
* The dump switch keeps the units in saturation while their bit is off.
XS0 OUT DB0 N0 VDD sg13_lv_pmos w=0.6u l=0.3u ng=2
XK0 VSS DT0 N0 VDD sg13_lv_pmos w=0.6u l=0.3u ng=2
XS1 OUT DB1 N1 VDD sg13_lv_pmos w=1.2u l=0.3u ng=4
XK1 VSS DT1 N1 VDD sg13_lv_pmos w=1.2u l=0.3u ng=4
XS2 OUT DB2 N2 VDD sg13_lv_pmos w=2.4u l=0.3u ng=8
XK2 VSS DT2 N2 VDD sg13_lv_pmos w=2.4u l=0.3u ng=8
XS3 OUT DB3 N3 VDD sg13_lv_pmos w=4.8u l=0.3u ng=16
XK3 VSS DT3 N3 VDD sg13_lv_pmos w=4.8u l=0.3u ng=16

* half-LSB switch, always on
XSH HALF VSS NH VDD sg13_lv_pmos w=0.3u l=0.3u
.ends dac
