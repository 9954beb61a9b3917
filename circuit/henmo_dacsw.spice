* HENMO trim DAC output switches
.subckt henmo_dacsw VDD VSS IFP IFN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CS5 CS4 CS3 CS2 CS1 CS0 CSR

* bit switches, high pin steers the bit into IFN, low pin to VDD
* W 1u drops under 20 mV at the 51 uA of bit 5
XN0 IFN TRIM0 CS0 VSS sg13_lv_nmos w=1u l=0.13u
XP0 CS0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 IFN TRIM1 CS1 VSS sg13_lv_nmos w=1u l=0.13u
XP1 CS1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 IFN TRIM2 CS2 VSS sg13_lv_nmos w=1u l=0.13u
XP2 CS2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN3 IFN TRIM3 CS3 VSS sg13_lv_nmos w=1u l=0.13u
XP3 CS3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN4 IFN TRIM4 CS4 VSS sg13_lv_nmos w=1u l=0.13u
XP4 CS4 TRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN5 IFN TRIM5 CS5 VSS sg13_lv_nmos w=1u l=0.13u
XP5 CS5 TRIM5 VDD VDD sg13_lv_pmos w=1u l=0.13u

* mid-scale path, always on into IFP
* same switch as a bit so both sides see one drop
XNR IFP VDD CSR VSS sg13_lv_nmos w=1u l=0.13u
.ends henmo_dacsw
