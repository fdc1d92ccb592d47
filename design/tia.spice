* miclockin transimpedance amplifier: two-stage Miller OTA with rppd feedback
.subckt tia VDD VSS INN INP OUT FB VBN

* input pair
XM1 D1 INN TAIL VSS sg13_lv_nmos w=64u l=1u ng=8
XM2 D2 INP TAIL VSS sg13_lv_nmos w=64u l=1u ng=8
* 15 uA each in weak inversion, gm 320 to 450 uS over the corners
* The width keeps Vgs low, so the tail stays saturated at slow, -20 C and 1.08 V, and 64 um2 of gate keeps the 1/f noise down.

* mirror load
XM3 D1 D1 VDD VDD sg13_lv_pmos w=32u l=2u ng=4
XM4 D2 D1 VDD VDD sg13_lv_pmos w=32u l=2u ng=4
* W/L of 16 holds Vsg near 0.5 V, which leaves the pair 0.12 V above its saturation voltage at slow, 85 C and 1.08 V
* L 3u would lower their 1/f noise further, but the pole at D1 then costs about 3 degrees of phase margin.

* tail
XM5 TAIL VBN VSS VSS sg13_lv_nmos w=48u l=8u ng=12
* twelve bias fingers, 30 uA

* second stage
XM6 OUT D2 VDD VDD sg13_lv_pmos w=64u l=1u ng=8
* the mirror's Vsg at 60 uA, so D2 sits at D1 and the stage adds almost no systematic offset, gm 630 to 800 uS
* Against L 2u at the same W/L, L 1u has a quarter of the gate area and half the drain area, which keeps the output pole far above crossover.
XM7 OUT VBN VSS VSS sg13_lv_nmos w=96u l=8u ng=24
* twenty-four bias fingers, 60 uA

* compensation
XCC D2 CZ cap_cmim w=36u l=36u
* Cc 1.95 pF, gm1/Cc 31 MHz typical and 26 MHz at slow, 85 C
XRZ CZ OUT VSS rppd w=1u l=10u
* 2.6 kOhm, about twice 1/gm of the second stage, puts the Miller zero in the left half plane near 70 MHz

* feedback
XRF1 INN RF1 VSS rppd w=1u l=48.39u
XRF2 RF1 RF2 VSS rppd w=1u l=48.39u
XRF3 RF2 RF3 VSS rppd w=1u l=48.39u
XRF4 RF3 RF4 VSS rppd w=1u l=48.39u
XRF5 RF4 RF5 VSS rppd w=1u l=48.39u
XRF6 RF5 RF6 VSS rppd w=1u l=48.39u
XRF7 RF6 RF7 VSS rppd w=1u l=48.39u
XRF8 RF7 FB VSS rppd w=1u l=48.39u
* Rf 100 kOhm in eight straight legs of the VREF shift resistor's strip, drawn side by side
* Each leg is 0.24 um shorter than an eighth of 389 um, which pays for the seven extra pairs of
* 35 Ohm contact heads, so Rf still equals the single 389 um shift resistor.
XCF INN FB cap_cmim w=28u l=28u
* Cf 1.18 pF puts the Rf Cf pole at 1.35 MHz typical and 1.1 MHz with wcs passives, and the closed loop still reaches 1.4 MHz there
* With 1.5 pF the bandwidth stayed near 1 MHz at wcs even with this amplifier.
.ends tia
