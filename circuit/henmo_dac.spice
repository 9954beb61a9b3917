* HENMO trim DAC bit sources
.subckt henmo_dac VDD VBD CS5 CS4 CS3 CS2 CS1 CS0 CSR

* binary-weighted 1.54 uA PMOS units, W 8u L 2u
* 16 um2 a unit keeps the unit current sigma near 1%, and W/L of 4 keeps Vdsat near 0.13 V
XB0 CS0 VBD VDD VDD sg13_lv_pmos w=8u l=2u m=1
XB1 CS1 VBD VDD VDD sg13_lv_pmos w=8u l=2u m=2
XB2 CS2 VBD VDD VDD sg13_lv_pmos w=8u l=2u m=4
XB3 CS3 VBD VDD VDD sg13_lv_pmos w=8u l=2u m=8
XB4 CS4 VBD VDD VDD sg13_lv_pmos w=8u l=2u m=16
XB5 CS5 VBD VDD VDD sg13_lv_pmos w=8u l=2u m=32

* mid-scale source, 31 units, so code 32 is the null
XMR CSR VBD VDD VDD sg13_lv_pmos w=8u l=2u m=31
.ends henmo_dac
