* HENMO RF transconductor
.subckt henmo_gm VDD VSS RFPG RFNG SP SN TAIL VBN VBP

* rf pair, common-centroid with one dummy each side
* W 80u gives gm near 7 mS at 0.5 mA, the least that holds 8 dB at the 100 MHz IF
XMP SP RFPG TAIL VSS sg13_lv_nmos w=80u l=0.13u ng=20
XMN SN RFNG TAIL VSS sg13_lv_nmos w=80u l=0.13u ng=20
XDP1 TAIL VSS TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=1
XDP2 TAIL VSS TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=1

* tail, 50 units of the 20 uA reference device
* W 12u per unit keeps Vdsat near 0.14 V, L 1u keeps the output resistance high
XMT TAIL VBN VSS VSS sg13_lv_nmos w=12u l=1u m=50

* bleed sources, 20 units of 5 uA from VBP
* 0.1 mA a side lowers the load drop, and stays under the pair's least current at -16 dBm at tt
XBP SP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u m=20
XBN SN VBP VDD VDD sg13_lv_pmos w=2u l=0.5u m=20
.ends henmo_gm
