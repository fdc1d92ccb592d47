* miclockin I and Q output followers, one mirrored pair of five-transistor OTAs with NMOS inputs
.subckt buffer VDD VSS INI FBI OUTI INQ FBQ OUTQ VBN

* I follower: input pair
XM1I D1I INI TAILI VSS sg13_lv_nmos w=48u l=4u ng=6
XM2I OUTI FBI TAILI VSS sg13_lv_nmos w=48u l=4u ng=6
* 10 uA each near weak inversion, gm about 200 uS for low thermal noise, L of 4u for 30 dB of loop gain
* six fingers of 8 um, inside the 10 um a finger that the kit's models are specified for

* I follower: mirror load
XM3I D1I D1I VDD VDD sg13_lv_pmos w=64u l=4u ng=8
XM4I OUTI D1I VDD VDD sg13_lv_pmos w=64u l=4u ng=8
* W/L of 16 keeps the mirror's Vsg low, so the input device on the diode side stays saturated up to
* VDD/2 + 90 mV at 1.08 V; 256 um2 of gate each keeps its 1/f noise low
* eight fingers of 8 um

* I follower: tail
XM5I TAILI VBN VSS VSS sg13_lv_nmos w=32u l=8u ng=8
* eight fingers of 4 um, the bias diode's finger, 20 uA
* A wider finger would carry about a third more at the IBIAS line's gate voltage in the kit's models.

* Q follower, the same devices
XM1Q D1Q INQ TAILQ VSS sg13_lv_nmos w=48u l=4u ng=6
XM2Q OUTQ FBQ TAILQ VSS sg13_lv_nmos w=48u l=4u ng=6
XM3Q D1Q D1Q VDD VDD sg13_lv_pmos w=64u l=4u ng=8
XM4Q OUTQ D1Q VDD VDD sg13_lv_pmos w=64u l=4u ng=8
XM5Q TAILQ VBN VSS VSS sg13_lv_nmos w=32u l=8u ng=8
.ends buffer
