* HENMO LO divider and quad drivers
.subckt henmo_lodiv VDD VSS EN VBN LO2P LO2N LOIP LOIN LOQP LOQN

* antenna diode, EN reaches gates only in this block too
XDAEN EN VDD dpantenna w=0.78u l=0.78u

* clock level, 10 uA through a clock device replica over a tail margin
XNCB PCB VBN VSS VSS sg13_lv_nmos w=6u l=0.5u
XPCB PCB PCB VDD VDD sg13_lv_pmos w=2u l=0.5u
XPCM VCLK PCB VDD VDD sg13_lv_pmos w=2u l=0.5u
* 0.75 um is the clock device's density at 10 uA
XNCR VCLK VCLK CRS VSS sg13_lv_nmos w=0.75u l=0.13u
* 20 kohm, 0.2 V of tail Vds over the replica's Vgs
XRCM CRS VSS VSS rppd w=0.5u l=38.6u
XCCLK VCLK VSS cap_cmim w=12u l=12u

* lo2 coupling, 0.5 pF against about 50 fF of clock gates
XCKP LO2P CKP cap_cmim w=18u l=18u
XCKN LO2N CKN cap_cmim w=18u l=18u
XRKP VCLK CKP VSS rppd w=0.5u l=19u
XRKN VCLK CKN VSS rppd w=0.5u l=19u

* master latch, tracks while CKP is high
* 16 tail units, 0.32 mA
XMTM TMS VBN VSS VSS sg13_lv_nmos w=12u l=0.5u m=16
* The 384 um of tail leak over 1 uA with VBN at 0 V, so the EN switch opens the tail's drain.
XMSM TM EN TMS VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMCT MT CKP TM VSS sg13_lv_nmos w=12u l=0.13u ng=6
XMCH MH CKN TM VSS sg13_lv_nmos w=12u l=0.13u ng=6
XMDP MP SLP MT VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMDN MN SLN MT VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMHP MP MN MH VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMHN MN MP MH VSS sg13_lv_nmos w=8u l=0.13u ng=4
* 1.5 kohm, the swing that the line input stages need at ss_cold
XRMP VDD MP VSS rppd w=2u l=11.3u
XRMN VDD MN VSS rppd w=2u l=11.3u

* slave latch, tracks while CKN is high
XMTS TSS VBN VSS VSS sg13_lv_nmos w=12u l=0.5u m=16
XMSS TS EN TSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
XSCT ST CKN TS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XSCH SH CKP TS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XSDP SLN MP ST VSS sg13_lv_nmos w=8u l=0.13u ng=4
XSDN SLP MN ST VSS sg13_lv_nmos w=8u l=0.13u ng=4
XSHP SLP SLN SH VSS sg13_lv_nmos w=8u l=0.13u ng=4
XSHN SLN SLP SH VSS sg13_lv_nmos w=8u l=0.13u ng=4
XRSP VDD SLP VSS rppd w=2u l=11.3u
XRSN VDD SLN VSS rppd w=2u l=11.3u

* line input level, one tail unit into a PMOS at the input stage's density
XNLB VBPL VBN VSS VSS sg13_lv_nmos w=12u l=0.5u
XPLB VBPL VBPL VDD VDD sg13_lv_pmos w=3u l=0.13u
XCLB VBPL VSS cap_cmim w=10u l=10u

* lo lines, I from the master and Q from the slave
XLIP VDD VSS EN VBPL MP LOIP henmo_loline
XLIN VDD VSS EN VBPL MN LOIN henmo_loline
XLQP VDD VSS EN VBPL SLP LOQP henmo_loline
XLQN VDD VSS EN VBPL SLN LOQN henmo_loline

* wire loads, estimated until the block is drawn
CWCKP CKP VSS 10f
CWCKN CKN VSS 10f
CWMP MP VSS 6f
CWMN MN VSS 6f
CWSLP SLP VSS 6f
CWSLN SLN VSS 6f
CWMT MT VSS 3f
CWMH MH VSS 3f
CWST ST VSS 3f
CWSH SH VSS 3f
CWTM TM VSS 5f
CWTS TS VSS 5f
CWTMS TMS VSS 3f
CWTSS TSS VSS 3f
CWVCLK VCLK VSS 5f
CWVBPL VBPL VSS 10f
.ends henmo_lodiv

* one LO line, from a latch output to its quad gate node
.subckt henmo_loline VDD VSS EN VBPL IN OUT

* input stage, both gates coupled from the latch output
* The PMOS gate sits on the mirror level and the NMOS gate follows the output through its
* feedback resistor, so the stage draws 50 uA at every corner. A plain self-biased
* inverter carries a few uA at ss_cold and cannot follow the latch there.
XCN IN AN cap_cmim w=5u l=5u
XCP IN AP cap_cmim w=5u l=5u
XRFN AN B VSS rhigh w=0.5u l=37u
XRBP VBPL AP VSS rhigh w=0.5u l=37u
XPA B AP VDD VDD sg13_lv_pmos w=7.5u l=0.13u
XNA B AN VSS VSS sg13_lv_nmos w=3u l=0.13u

* self-biased predriver, gated by EN
* It rests at its own threshold, which the driver of the same fingers shares, so the line
* rests near mid-rail at the balanced point.
XCB B E cap_cmim w=6u l=6u
XRFP E C VSS rhigh w=0.5u l=37u
XPB C E VDD VDD sg13_lv_pmos w=6.25u l=0.13u
XNB C E FB VSS sg13_lv_nmos w=2.5u l=0.13u
* eight times the predriver NMOS, so its drop moves the threshold by a few mV only
XNFB FB EN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8
XPU C EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* driver, two predriver fingers
XPC D C VDD VDD sg13_lv_pmos w=12.5u l=0.13u ng=2
XNC D C VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2

* 26 fF into about 63 fF of quad gate and wiring
XCOUT D OUT cap_cmim w=4.2u l=4.2u

* wire loads, estimated until the block is drawn
CWAN AN VSS 1f
CWAP AP VSS 1f
CWB B VSS 2f
CWE E VSS 1f
CWC C VSS 3f
CWD D VSS 3f
.ends henmo_loline
