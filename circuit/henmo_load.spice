* HENMO IF loads
.subckt henmo_load VDD VSS IFP IFN

* 1.07 kohm rppd, w 2u for matching
XRP VDD IFP VSS rppd w=2u l=8u
XRN VDD IFN VSS rppd w=2u l=8u
.ends henmo_load
