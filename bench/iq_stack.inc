* HENMO I/Q pair with its stacks from their block files

* blocks that extraction renumbers, so their devices are probed here
.include circuit/henmo_gm.spice
.include circuit/henmo_quad.spice
.include circuit/henmo_load.spice
.include circuit/henmo_dacsw.spice
.include bench/stack_dac.inc

.subckt henmo_iq_stack VDD VSS RFP RFN LO2P LO2N IFIP IFIN IFQP IFQN IREF EN
+ TRIMI5 TRIMI4 TRIMI3 TRIMI2 TRIMI1 TRIMI0 TRIMQ5 TRIMQ4 TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0
XBIAS VDD VSS IREF EN RFP RFN RFPG RFNG LOIP LOIN LOQP LOQN VBN VBP VBD DREF henmo_iqbias
XDIV VDD VSS EN VBN LO2P LO2N LOIP LOIN LOQP LOQN henmo_lodiv

* I stack
XGMI VDD VSS RFPG RFNG SPI SNI TAILI VBN VBP DREF henmo_gm
XQUADI VSS LOIP LOIN SPI SNI IFIP IFIN henmo_quad
XLOADI VDD VSS IFIP IFIN henmo_load
XSWI VDD VSS IFIP IFIN TRIMI5 TRIMI4 TRIMI3 TRIMI2 TRIMI1 TRIMI0 CSI5 CSI4 CSI3 CSI2 CSI1 CSI0 CSIR henmo_dacsw
XDACI VDD VBD CSI5 CSI4 CSI3 CSI2 CSI1 CSI0 CSIR stack_dac

* Q stack, its reference unit a dummy
XGMQ VDD VSS RFPG RFNG SPQ SNQ TAILQ VBN VBP VSS henmo_gm
XQUADQ VSS LOQP LOQN SPQ SNQ IFQP IFQN henmo_quad
XLOADQ VDD VSS IFQP IFQN henmo_load
XSWQ VDD VSS IFQP IFQN TRIMQ5 TRIMQ4 TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0 CSQ5 CSQ4 CSQ3 CSQ2 CSQ1 CSQ0 CSQR henmo_dacsw
XDACQ VDD VBD CSQ5 CSQ4 CSQ3 CSQ2 CSQ1 CSQ0 CSQR stack_dac

* wire loads of each stack, from the extracted core
CWSPI SPI VSS 38.5f
CWSNI SNI VSS 38.6f
CWTAILI TAILI VSS 75.6f
CWIFPI IFIP VSS 21.8f
CWIFNI IFIN VSS 24.5f
CWLOPI LOIP VSS 18.5f
CWLONI LOIN VSS 20.2f
CWSPQ SPQ VSS 38.5f
CWSNQ SNQ VSS 38.6f
CWTAILQ TAILQ VSS 75.6f
CWIFPQ IFQP VSS 21.8f
CWIFNQ IFQN VSS 24.5f
CWLOPQ LOQP VSS 18.5f
CWLONQ LOQN VSS 20.2f

* wire loads between the blocks, as in the top, with both cores' RF gate wiring
CWRFP RFPG VSS 57f
CWRFN RFNG VSS 50.6f
CWLOIP LOIP VSS 8f
CWLOIN LOIN VSS 8f
CWLOQP LOQP VSS 8f
CWLOQN LOQN VSS 8f
CWVBN VBN VSS 30f
CWVBP VBP VSS 20f
.ends henmo_iq_stack
