* HENMO bias
.subckt henmo_bias VDD VSS IREF EN RFP RFN LOP LON RFPG RFNG LOPG LONG VBN VBP VBD

* enable inverter
XIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* reference diode, one tail unit at 20 uA
XSREF IREF EN VBN VSS sg13_lv_nmos w=4u l=0.13u
XREF VBN VBN VSS VSS sg13_lv_nmos w=12u l=1u
XOFFN VBN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* pmos bias, 20 uA into four 5 uA bleed units
XNBP VBP VBN VSS VSS sg13_lv_nmos w=12u l=1u
XPBP VBP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u m=4
XOFFP VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* dac diode, 8 uA into five 1.6 uA units
XPBD VBD VBP VDD VDD sg13_lv_pmos w=3.2u l=0.5u
XNBD VBD VBD VSS VSS sg13_lv_nmos w=4u l=8u m=5
XOFFD VBD ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* rf gate replica, 10 uA through a pair device at its own density
* 12.6 kohm holds the replica tail node near 0.13 V, 25 mV over the tail Vdsat at -16 dBm
XPRF1 VRF VBP VDD VDD sg13_lv_pmos w=2u l=0.5u
XPRF2 VRF VBP VDD VDD sg13_lv_pmos w=2u l=0.5u
XNRF VRF VRF TRF VSS sg13_lv_nmos w=1.6u l=0.13u
XRRF TRF VSS VSS rppd w=0.5u l=24u

* lo gate replica, 10 uA through a quad device at its rest density
* 30 kohm holds SP and SN near 0.30 V, low enough for the quad to keep most of the stack margin
XPLO1 VLO VBP VDD VDD sg13_lv_pmos w=2u l=0.5u
XPLO2 VLO VBP VDD VDD sg13_lv_pmos w=2u l=0.5u
XNLO VLO VLO TLO VSS sg13_lv_nmos w=0.8u l=0.25u
XRLO TLO VSS VSS rppd w=0.5u l=57.4u

* gate bias resistors, 4 kohm, far above the 50 ohm source
XRBRP VRF RFPG VSS rppd w=0.5u l=7.7u
XRBRN VRF RFNG VSS rppd w=0.5u l=7.7u
XRBLP VLO LOPG VSS rppd w=0.5u l=7.7u
XRBLN VLO LONG VSS rppd w=0.5u l=7.7u

* coupling capacitors, 1 pF is 66 ohm at 2.4 GHz
XCRP RFP RFPG cap_cmim w=25.8u l=25.8u
XCRN RFN RFNG cap_cmim w=25.8u l=25.8u
XCLP LOP LOPG cap_cmim w=25.8u l=25.8u
XCLN LON LONG cap_cmim w=25.8u l=25.8u
.ends henmo_bias
