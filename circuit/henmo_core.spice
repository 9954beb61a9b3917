* HENMO drawn core
.include henmo_gm.spice
.include henmo_quad.spice
.include henmo_load.spice
.include henmo_dacsw.spice

.subckt henmo_core VDD VSS RFPG RFNG LOPG LONG IFP IFN VBN VBP DREF
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CS5 CS4 CS3 CS2 CS1 CS0 CSR
XGM VDD VSS RFPG RFNG SP SN TAIL VBN VBP DREF henmo_gm
XQUAD VSS LOPG LONG SP SN IFP IFN henmo_quad
XLOAD VDD VSS IFP IFN henmo_load
XSW VDD VSS IFP IFN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CS5 CS4 CS3 CS2 CS1 CS0 CSR henmo_dacsw

.ends henmo_core
