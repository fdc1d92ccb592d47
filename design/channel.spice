* miclockin receive channel: TIA with DC-cancelling DAC, hold-type I/Q mixers, followers and the search comparator
.subckt channel VDD VSS IIN IBIAS CLKI CLKQ CLKS HOLD D0 D1 D2 D3 CMP OUTI OUTQ

* bias, VMID, VREF and the sampled VREFH
XBIAS VDD VSS IBIAS HOLD IDREF VG VMID VREF VREFH bias

* front end
XDAC VDD VSS D0 D1 D2 D3 IIN VREF IDREF VG dac
XTIA VDD VSS IIN VREFH TOUT TOUT IBIAS tia

* demodulation
XMIX VDD VSS TOUT CLKI CLKQ FILTI FILTQ mixer
XBUF VDD VSS FILTI OUTI OUTI FILTQ OUTQ OUTQ IBIAS buffer

* search comparator and its input filter
XRC1 TOUT CMPF VSS rppd w=0.5u l=1946u
XCC1 CMPF VSS cap_cmim w=55u l=55u
XRC2 CMPF CMPIN VSS rppd w=0.5u l=1946u
XCC2 CMPIN VSS cap_cmim w=55u l=55u
* two sections of 1 MOhm rppd and 4.5 pF: the TIA's 150 kHz signal reaches the strobe at a twentieth of its
* 40 mV, and a trial step settles to about 2% in the 49 us before its strobe
* R_c in rhigh stopped some mismatch runs on a too small timestep when the comparator strobed.
XCMP VDD VSS CMPIN VMID CLKS CMP comparator

* estimated wire loads
XWIIN IIN VSS cparasitic c=40f
* summing node across the DAC array to the TIA, about 250 um of Metal2
XWTOUT TOUT VSS cparasitic c=60f
XWVG VG VSS cparasitic c=30f
XWVREF VREF VSS cparasitic c=40f
XWVMID VMID VSS cparasitic c=40f
XWVREFH VREFH VSS cparasitic c=30f
* from the hold capacitor to the TIA's input, about 150 um
XWHOLD HOLD VSS cparasitic c=30f
XWCMPF CMPF VSS cparasitic c=10f
XWCMPIN CMPIN VSS cparasitic c=20f
XWCLKI CLKI VSS cparasitic c=50f
XWCLKQ CLKQ VSS cparasitic c=50f
XWCLKS CLKS VSS cparasitic c=30f
XWOUTI OUTI VSS cparasitic c=100f
XWOUTQ OUTQ VSS cparasitic c=100f
* outputs run to the block's edge, about 600 um each
.ends channel
