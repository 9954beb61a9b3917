* HENMO trim DAC bit sources
.subckt henmo_dac VSS VBD CS5 CS4 CS3 CS2 CS1 CS0 CSR

* binary-weighted 1.6 uA units, W 4u L 8u
* 32 um2 a unit keeps the unit current sigma near 2%, since m= copies share one W and L draw
XB0 CS0 VBD VSS VSS sg13_lv_nmos w=4u l=8u m=1
XB1 CS1 VBD VSS VSS sg13_lv_nmos w=4u l=8u m=2
XB2 CS2 VBD VSS VSS sg13_lv_nmos w=4u l=8u m=4
XB3 CS3 VBD VSS VSS sg13_lv_nmos w=4u l=8u m=8
XB4 CS4 VBD VSS VSS sg13_lv_nmos w=4u l=8u m=16
XB5 CS5 VBD VSS VSS sg13_lv_nmos w=4u l=8u m=32

* mid-scale source, 32 units
XMR CSR VBD VSS VSS sg13_lv_nmos w=4u l=8u m=32
.ends henmo_dac
