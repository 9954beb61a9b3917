* HENMO IF loads
.subckt henmo_load VDD VSS IFP IFN

* 1.07 kohm rppd a side, w 2u for matching
* Each load is two series segments, interdigitated with the other load's in the layout.
* 3.865 um a segment keeps the total of one 8 um body, since the second segment adds a pair of heads.
XRP1 VDD MIDP VSS rppd w=2u l=3.865u
XRP2 MIDP IFP VSS rppd w=2u l=3.865u
XRN1 VDD MIDN VSS rppd w=2u l=3.865u
XRN2 MIDN IFN VSS rppd w=2u l=3.865u
.ends henmo_load
