* HENMO trim DAC output switches
.subckt henmo_dacsw VDD VSS IFP IFN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CS5 CS4 CS3 CS2 CS1 CS0 CSR

* bit switches, a low pin injects the bit into IFN, a high pin dumps it
* PMOS W scales with the bit weight, so every bit source sees the same drop
XP0 CS0 TRIM0 IFN VDD sg13_lv_pmos w=0.25u l=0.13u
XN0 CS0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 CS1 TRIM1 IFN VDD sg13_lv_pmos w=0.5u l=0.13u
XN1 CS1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP2 CS2 TRIM2 IFN VDD sg13_lv_pmos w=1u l=0.13u
XN2 CS2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP3 CS3 TRIM3 IFN VDD sg13_lv_pmos w=2u l=0.13u
XN3 CS3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP4 CS4 TRIM4 IFN VDD sg13_lv_pmos w=4u l=0.13u ng=2
XN4 CS4 TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP5 CS5 TRIM5 IFN VDD sg13_lv_pmos w=8u l=0.13u ng=4
XN5 CS5 TRIM5 VSS VSS sg13_lv_nmos w=1u l=0.13u

* antenna diodes, one beside each trim gate
* The gates reach their pins on long lines, so each takes the kit's diode at its default size.
* They are the P+ in n-well kind, cathode on VDD, because Magic crashes on a dantenna when it extracts resistance.
XDA5 TRIM5 VDD dpantenna w=0.78u l=0.78u
XDA4 TRIM4 VDD dpantenna w=0.78u l=0.78u
XDA3 TRIM3 VDD dpantenna w=0.78u l=0.78u
XDA2 TRIM2 VDD dpantenna w=0.78u l=0.78u
XDA1 TRIM1 VDD dpantenna w=0.78u l=0.78u
XDA0 TRIM0 VDD dpantenna w=0.78u l=0.78u

* mid-scale path, always on into IFP
* sized as bit 5, so both sides see one drop
XPR CSR VSS IFP VDD sg13_lv_pmos w=8u l=0.13u ng=4
.ends henmo_dacsw
