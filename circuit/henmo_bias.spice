* HENMO bias
.subckt henmo_bias VDD VSS IREF EN RFP RFN LOP LON RFPG RFNG LOPG LONG VBN VBP VBD DREF

* enable inverter
XIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* EN reaches gates only, so the diode gives its line a discharge path while the metal over it is etched.
* It is the P+ in n-well kind, cathode on VDD, because Magic crashes on a dantenna when it extracts resistance.
XDAEN EN VDD dpantenna w=0.78u l=0.78u

* reference cascode, its 20 uA reference unit drawn in the core's tail rows
* The cascode gate sits on VRF, so the reference drain is held at the tail's own Vds.
* DREF carries only the reference current to the core, where the unit shares the tail's
* source bus, so the mirror ratio does not follow the VSS wiring of either leaf.
XSREF IREF EN VBN VSS sg13_lv_nmos w=4u l=0.13u
XREFC VBN VRF DREF VSS sg13_lv_nmos w=3.3u l=0.13u
XOFFN VBN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* bleed bias, 10 uA into one unit
* It has no cascode, so the VRF branch that it feeds always starts up.
XNBP VBP VBN VSS VSS sg13_lv_nmos w=6u l=0.5u
XPBP VBP VBP VDD VDD sg13_lv_pmos w=1u l=0.5u
XOFFP VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* dac bias, one tail unit into 13 units of 1.54 uA
* The mirror cascodes have their gates on VRF at pair density. Each holds its mirror's
* drain at the reference drain's level, because a 0.5 um unit in weak inversion
* doubles its current between 0.15 V and 0.7 V of Vds.
XNBD DBD VBN VSS VSS sg13_lv_nmos w=12u l=0.5u
XCBD VBD VRF DBD VSS sg13_lv_nmos w=3.3u l=0.13u
XPBD VBD VBD VDD VDD sg13_lv_pmos w=8u l=2u m=13
XOFFD VBD EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* tail level, the Vgs difference of two devices at about 1:20 density
* It rises with temperature like the tail's Vdsat, which a resistor drop would not.
XPA XA VBP VDD VDD sg13_lv_pmos w=1u l=0.5u
* XNB is drawn as four 12 um fingers, whose Vth sits 36 mV above one 48 um finger's in the kit's
* model, so XNA is narrowed from 2.15 um to keep the tail level, a little higher at ss_cold.
XNA XA XA VSS VSS sg13_lv_nmos w=1.5u l=1u
XNB VDD XA TRF VSS sg13_lv_nmos w=48u l=1u ng=4
XNT TRF VBN VSS VSS sg13_lv_nmos w=12u l=0.5u

* rf gate level, 10 uA through a pair device at half its density
* Twice the width cuts the replica's share of the VRF mismatch by 1.4, and the tail level is set to match.
XPRF VRF VBP VDD VDD sg13_lv_pmos w=1u l=0.5u
XNRF VRF VRF TRF VSS sg13_lv_nmos w=3.3u l=0.13u
XCRF VRF VSS cap_cmim w=20u l=20u

* rf terminations, 74 ohm a side
* 150 ohm differential halves the gate swing against open gates, for the 1 dB point
XRTP RFPG VRF VSS rsil w=1u l=9.5u
XRTN RFNG VRF VSS rsil w=1u l=9.5u

* lo gate level from a replica of the load
* The divider puts SR near 0.4 of the replica IF level, so VLO follows a part of the
* IF common mode over supply and resistor corner while keeping room for the pair.
* The foot switch stops the divider current while EN is low.
* XRLR, XRD1, XRD2 and XRQ are drawn bent, so l is one leg. The legs with their bends
* (0.727 um each) give 21.2, 116.3, 72.3 and 173 um of rppd within 0.015%.
XRLR VDD IFR VSS rppd w=0.5u l=10.235u b=1
XNLR DLR VBN VSS VSS sg13_lv_nmos w=6u l=0.5u
XCLR IFR VRF DLR VSS sg13_lv_nmos w=1.65u l=0.13u
XRD1 IFR SR VSS rppd w=0.5u l=28.53u b=3
XRD2 SR FOOT VSS rppd w=0.5u l=17.53u b=3
XSLO FOOT EN VSS VSS sg13_lv_nmos w=4u l=0.13u
XRQ VDD VLO VSS rppd w=0.5u l=28.23u b=5
XNQ VLO VLO SR VSS sg13_lv_nmos w=0.8u l=0.13u
XNS DS VBN VSS VSS sg13_lv_nmos w=1.2u l=0.5u
XCS SR VRF DS VSS sg13_lv_nmos w=0.4u l=0.13u

* lo gate resistors, 4 kohm
XRBLP VLO LOPG VSS rppd w=0.5u l=7.7u
XRBLN VLO LONG VSS rppd w=0.5u l=7.7u

* coupling capacitors, 1 pF is 66 ohm at 2.4 GHz
XCRP RFP RFPG cap_cmim w=25.8u l=25.8u
XCRN RFN RFNG cap_cmim w=25.8u l=25.8u
XCLP LOP LOPG cap_cmim w=25.8u l=25.8u
XCLN LON LONG cap_cmim w=25.8u l=25.8u
.ends henmo_bias
