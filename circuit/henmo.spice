* HENMO mixer top
.subckt henmo VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XBIAS VDD VSS IREF EN RFP RFN LOP LON RFPG RFNG LOPG LONG VBN VBP VBD DREF henmo_bias
XCORE VDD VSS RFPG RFNG LOPG LONG IFP IFN VBN VBP DREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CS5 CS4 CS3 CS2 CS1 CS0 CSR henmo_core
XDAC VDD VBD CS5 CS4 CS3 CS2 CS1 CS0 CSR henmo_dac
.ends henmo
