* HENMO mixer model with the input network of the bias block
.subckt henmo_model VDD VSS RFP RFN LOP LON IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* rf coupling and terminations, as drawn around the pair
* The terminations return to VSS, since the model reads only the differential gate voltage.
XCRP RFP RFPG cap_cmim w=25.8u l=25.8u
XCRN RFN RFNG cap_cmim w=25.8u l=25.8u
XRTP RFPG VSS VSS rsil w=1u l=9.5u
XRTN RFNG VSS VSS rsil w=1u l=9.5u

* lo coupling and gate resistors
XCLP LOP LOPG cap_cmim w=25.8u l=25.8u
XCLN LON LONG cap_cmim w=25.8u l=25.8u
XRBLP LOPG VSS VSS rppd w=0.5u l=7.7u
XRBLN LONG VSS VSS rppd w=0.5u l=7.7u

* mixer, its parameters in the card henmo_fit of the corner
NMIX VDD VSS RFPG RFNG LOPG LONG IFP IFN IREF EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 henmo_fit
.ends henmo_model
