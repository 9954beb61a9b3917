* HENMO RF transconductor
.subckt henmo_gm VDD VSS RFPG RFNG SP SN TAIL VBN VBP DREF

* rf pair, common-centroid with one dummy each side
* W 80u gives gm near 7 mS at 0.48 mA, gm/Id near 15
XMP SP RFPG TAIL VSS sg13_lv_nmos w=80u l=0.13u ng=20
XMN SN RFNG TAIL VSS sg13_lv_nmos w=80u l=0.13u ng=20
XDP1 TAIL VSS TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=1
XDP2 TAIL VSS TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=1

* tail, 48 units of the 20 uA reference device
* W/L of 24 keeps Vdsat near 0.13 V at tt and 0.10 V cold
XMT TAIL VBN VSS VSS sg13_lv_nmos w=12u l=0.5u m=48

* reference unit, fed from the bias block's cascode
* It sits in the tail rows on the tail's own source bus, so both see one source level.
XREF DREF VBN VSS VSS sg13_lv_nmos w=12u l=0.5u
* its dummy in the same place of the other tail row, drain on the source bus
XDREF VSS VBN VSS VSS sg13_lv_nmos w=12u l=0.5u

* bleed sources, 19 units from VBP
* near 0.17 mA a side, 0.7 of the least pair current at -16 dBm at ss_cold
XBP SP VBP VDD VDD sg13_lv_pmos w=1u l=0.5u m=19
XBN SN VBP VDD VDD sg13_lv_pmos w=1u l=0.5u m=19
.ends henmo_gm
