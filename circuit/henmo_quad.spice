* HENMO LO switching quad
.subckt henmo_quad VSS LOPG LONG SP SN IFP IFN

* quad, 10 uA/um at rest
* L 0.13u has a third of the gate capacitance of 0.25u at SP and SN
XM1 IFP LOPG SP VSS sg13_lv_nmos w=20u l=0.13u ng=10
XM2 IFN LONG SP VSS sg13_lv_nmos w=20u l=0.13u ng=10
XM3 IFN LOPG SN VSS sg13_lv_nmos w=20u l=0.13u ng=10
XM4 IFP LONG SN VSS sg13_lv_nmos w=20u l=0.13u ng=10

* dummies at both ends of each row
XD1A SP VSS SP VSS sg13_lv_nmos w=2u l=0.13u ng=1
XD1B SP VSS SP VSS sg13_lv_nmos w=2u l=0.13u ng=1
XD2A SN VSS SN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XD2B SN VSS SN VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends henmo_quad
