* miclockin output follower: five-transistor OTA with NMOS inputs
.subckt buffer VDD VSS IN FB OUT VBN

* input pair
XM1 D1 IN TAIL VSS sg13_lv_nmos w=48u l=4u ng=12
XM2 OUT FB TAIL VSS sg13_lv_nmos w=48u l=4u ng=12
* 10 uA each near weak inversion, gm about 200 uS for low thermal noise, L of 4u for 30 dB of loop gain

* mirror load
XM3 D1 D1 VDD VDD sg13_lv_pmos w=64u l=4u ng=8
XM4 OUT D1 VDD VDD sg13_lv_pmos w=64u l=4u ng=8
* W/L of 16 keeps the mirror's Vsg low, so the input device on the diode side stays saturated up to
* VDD/2 + 90 mV at 1.08 V; 256 um2 of gate each keeps its 1/f noise low

* tail
XM5 TAIL VBN VSS VSS sg13_lv_nmos w=32u l=8u ng=8
* eight bias fingers, 20 uA
.ends buffer
