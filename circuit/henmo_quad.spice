* HENMO LO switching quad
.subckt henmo_quad VSS LOPG LONG SP SN IFP IFN

* quad, 12 uA/um at rest
* L 0.25u has 80 mV less Vgs than minimum L, which the VLO replica needs at 1.08 V
XM1 IFP LOPG SP VSS sg13_lv_nmos w=16u l=0.25u ng=8
XM2 IFN LONG SP VSS sg13_lv_nmos w=16u l=0.25u ng=8
XM3 IFN LOPG SN VSS sg13_lv_nmos w=16u l=0.25u ng=8
XM4 IFP LONG SN VSS sg13_lv_nmos w=16u l=0.25u ng=8

* dummies at the row ends
XD1 SP VSS SP VSS sg13_lv_nmos w=2u l=0.25u ng=1
XD2 SN VSS SN VSS sg13_lv_nmos w=2u l=0.25u ng=1
.ends henmo_quad
