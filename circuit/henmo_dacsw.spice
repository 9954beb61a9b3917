* HENMO trim DAC output switches
.subckt henmo_dacsw VDD VSS IFP IFN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CS5 CS4 CS3 CS2 CS1 CS0 CSR

* bit switches, high pin steers the bit into IFN, low pin to VDD
* NMOS W scales with the bit weight, so every bit source sees the same drain voltage
XN0 IFN TRIM0 CS0 VSS sg13_lv_nmos w=0.5u l=0.25u
XP0 CS0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 IFN TRIM1 CS1 VSS sg13_lv_nmos w=1u l=0.25u
XP1 CS1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 IFN TRIM2 CS2 VSS sg13_lv_nmos w=2u l=0.25u
XP2 CS2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN3 IFN TRIM3 CS3 VSS sg13_lv_nmos w=4u l=0.25u ng=2
XP3 CS3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN4 IFN TRIM4 CS4 VSS sg13_lv_nmos w=8u l=0.25u ng=4
XP4 CS4 TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN5 IFN TRIM5 CS5 VSS sg13_lv_nmos w=16u l=0.25u ng=8
XP5 CS5 TRIM5 VDD VDD sg13_lv_pmos w=1u l=0.13u

* mid-scale path, always on into IFP
* sized as bit 5, so both sides see one drop
XNR IFP VDD CSR VSS sg13_lv_nmos w=16u l=0.25u ng=8
.ends henmo_dacsw
