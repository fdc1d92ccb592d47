* four fingers of a pair device, one of them drawn the other way round, a shorted dummy in two
* fingers, a device whose gate differs, and a schematic device with its own ng
.subckt pair VDD VSS INP TAIL D2
X0 D2 INP TAIL VSS sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X1 TAIL INP D2 VSS sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X2 D2 INP TAIL VSS sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X3 D2 INP TAIL VSS sg13_lv_nmos ad=1.52p pd=8.38u
+ as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X4 TAIL TAIL TAIL VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=6u w=8u l=1u pre_layout=0
X5 TAIL TAIL TAIL VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=1u pre_layout=0
X6 D2 VSS TAIL VSS sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
XM7 D2 INP TAIL VSS sg13_lv_nmos w=16u l=1u ng=2
Cw0 D2 VSS 1.5e-15
.ends pair
