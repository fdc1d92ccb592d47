* miclockin I and Q output followers, one mirrored pair of five-transistor OTAs with NMOS inputs
.subckt buffer VDD VSS INI FBI OUTI INQ FBQ OUTQ VBN

* I follower: input pair
XM1I D1I INI TAILI VSS sg13_lv_nmos w=48u l=4u ng=2
XM2I OUTI FBI TAILI VSS sg13_lv_nmos w=48u l=4u ng=2
* 10 uA each near weak inversion, gm about 200 uS for low thermal noise, L of 4u for 30 dB of loop gain
* Two fingers of 24 um keep the extracted follower at 13 devices. The kit's models are specified up to 10 um a finger, so these fingers and the mirror's rely on the models' width scaling.

* I follower: mirror load
XM3I D1I D1I VDD VDD sg13_lv_pmos w=64u l=4u ng=2
XM4I OUTI D1I VDD VDD sg13_lv_pmos w=64u l=4u ng=2
* W/L of 16 keeps the mirror's Vsg low, so the input device on the diode side stays saturated up to
* VDD/2 + 90 mV at 1.08 V; 256 um2 of gate each keeps its 1/f noise low
* two fingers of 32 um

* I follower: tail
XM5I TAILI VBN VSS VSS sg13_lv_nmos w=32u l=8u ng=1
* one bias finger, 20 uA

* Q follower, the same devices
XM1Q D1Q INQ TAILQ VSS sg13_lv_nmos w=48u l=4u ng=2
XM2Q OUTQ FBQ TAILQ VSS sg13_lv_nmos w=48u l=4u ng=2
XM3Q D1Q D1Q VDD VDD sg13_lv_pmos w=64u l=4u ng=2
XM4Q OUTQ D1Q VDD VDD sg13_lv_pmos w=64u l=4u ng=2
XM5Q TAILQ VBN VSS VSS sg13_lv_nmos w=32u l=8u ng=1
.ends buffer
