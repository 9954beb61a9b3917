* HENMO I/Q pair bias
.subckt henmo_iqbias VDD VSS IREF EN RFP RFN RFPG RFNG LOIP LOIN LOQP LOQN VBN VBP VBD DREF

* enable inverter
XIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* EN reaches gates only, so the diode gives its line a discharge path while the metal over it is etched
XDAEN EN VDD dpantenna w=0.78u l=0.78u

* reference cascode into the I core's reference unit
* One reference sets VBN for both tails, the divider's tails and the bleed and DAC mirrors.
* The Q core's reference unit is left as a dummy, its DREF on VSS in the top.
XSREF IREF EN VBN VSS sg13_lv_nmos w=4u l=0.13u
XREFC VBN VRF DREF VSS sg13_lv_nmos w=3.3u l=0.13u
XOFFN VBN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* bleed bias, 10 uA into one unit
XNBP VBP VBN VSS VSS sg13_lv_nmos w=6u l=0.5u
XPBP VBP VBP VDD VDD sg13_lv_pmos w=1u l=0.5u
XOFFP VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* dac bias, one tail unit into 13 units of 1.54 uA, shared by both DACs
XNBD DBD VBN VSS VSS sg13_lv_nmos w=12u l=0.5u
XCBD VBD VRF DBD VSS sg13_lv_nmos w=3.3u l=0.13u
XPBD VBD VBD VDD VDD sg13_lv_pmos w=8u l=2u m=13
XOFFD VBD EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* tail level, the Vgs difference of two devices at about 1:20 density
XPA XA VBP VDD VDD sg13_lv_pmos w=1u l=0.5u
XNA XA XA VSS VSS sg13_lv_nmos w=1.5u l=1u
XNB VDD XA TRF VSS sg13_lv_nmos w=48u l=1u ng=4
XNT TRF VBN VSS VSS sg13_lv_nmos w=12u l=0.5u

* rf gate level, 10 uA through a pair device at half its density
XPRF VRF VBP VDD VDD sg13_lv_pmos w=1u l=0.5u
XNRF VRF VRF TRF VSS sg13_lv_nmos w=3.3u l=0.13u
XCRF VRF VSS cap_cmim w=20u l=20u

* rf terminations, 74 ohm a side, both pairs' gates in parallel
XRTP RFPG VRF VSS rsil w=1u l=9.5u
XRTN RFNG VRF VSS rsil w=1u l=9.5u

* lo gate level from a replica of the load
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
XCVLO VLO VSS cap_cmim w=10u l=10u

* lo gate resistors, rhigh of 54 kohm at tt, 35 kohm at ff_hot and 78 kohm at ss_cold
* With the divider's 26 fF coupling capacitor and about 63 fF of quad gate and wiring, the
* time constant is 4.8 ns at tt, eleven LO periods, so the square wave at the gate does not
* droop; at ff_hot it is 3.0 ns, seven periods. A longer resistor returns less of the charge
* that the gate's nonlinear capacitance pumps through the coupling capacitor, so the gate's
* mean falls: at 25 um the stack margins at ss_cold and code 63 fell by 3 and 8 mV.
XRLIP VLO LOIP VSS rhigh w=0.5u l=16.5u
XRLIN VLO LOIN VSS rhigh w=0.5u l=16.5u
XRLQP VLO LOQP VSS rhigh w=0.5u l=16.5u
XRLQN VLO LOQN VSS rhigh w=0.5u l=16.5u

* rf coupling capacitors, 1 pF is 66 ohm at 2.4 GHz
XCRP RFP RFPG cap_cmim w=25.8u l=25.8u
XCRN RFN RFNG cap_cmim w=25.8u l=25.8u

* wire loads, estimated until the block is drawn
CWVBN VBN VSS 40f
CWVBP VBP VSS 20f
CWVBD VBD VSS 30f
CWVRF VRF VSS 20f
CWVLO VLO VSS 30f
CWDREF DREF VSS 10f
.ends henmo_iqbias
