* HENMO I/Q pair top
.subckt henmo_iq VDD VSS RFP RFN LO2P LO2N IFIP IFIN IFQP IFQN IREF EN
+ TRIMI5 TRIMI4 TRIMI3 TRIMI2 TRIMI1 TRIMI0 TRIMQ5 TRIMQ4 TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0

* shared bias, RF network and LO gate level
XBIAS VDD VSS IREF EN RFP RFN RFPG RFNG LOIP LOIN LOQP LOQN VBN VBP VBD DREF henmo_iqbias

* LO divider, the master drives the I quad and the slave the Q quad
XDIV VDD VSS EN VBN LO2P LO2N LOIP LOIN LOQP LOQN henmo_lodiv

* I channel
XCOREI VDD VSS RFPG RFNG LOIP LOIN IFIP IFIN VBN VBP DREF TRIMI5 TRIMI4 TRIMI3 TRIMI2 TRIMI1 TRIMI0
+ CSI5 CSI4 CSI3 CSI2 CSI1 CSI0 CSIR henmo_core
XDACI VDD VBD CSI5 CSI4 CSI3 CSI2 CSI1 CSI0 CSIR henmo_dac

* Q channel
* Its reference unit takes no current, since one reference sets VBN for both tails,
* so its DREF is tied to VSS and the unit stays as a dummy in the tail rows.
XCOREQ VDD VSS RFPG RFNG LOQP LOQN IFQP IFQN VBN VBP VSS TRIMQ5 TRIMQ4 TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0
+ CSQ5 CSQ4 CSQ3 CSQ2 CSQ1 CSQ0 CSQR henmo_core
XDACQ VDD VBD CSQ5 CSQ4 CSQ3 CSQ2 CSQ1 CSQ0 CSQR henmo_dac

* wire loads between the blocks, estimated until the pair is drawn
* The RF gate lines run to both cores, about 150 um each. The divider sits between the cores,
* so each LO line runs about 60 um, and VBD runs to both DACs.
CWRFP RFPG VSS 30f
CWRFN RFNG VSS 30f
CWLOIP LOIP VSS 8f
CWLOIN LOIN VSS 8f
CWLOQP LOQP VSS 8f
CWLOQN LOQN VSS 8f
CWVBN VBN VSS 30f
CWVBP VBP VSS 20f
CWVBD VBD VSS 30f
CWEN EN VSS 20f
CWLO2P LO2P VSS 15f
CWLO2N LO2N VSS 15f
.ends henmo_iq
