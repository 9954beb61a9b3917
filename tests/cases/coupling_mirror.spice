* Coupling check case
.subckt mirror VSS GP GN LP LN XP XN
X1 GP GN VSS VSS sg13_lv_nmos w=1u l=0.13u
C1 GP VSS 2f
C2 GN 0 1.5f
C3 GP GN 1e-15
C4 GP LP 0.2f
C5 GN LN 1.0e-16
Cw6 LP XP 0.03f
Cw7 LN XN 6e-17
C8 GN VSS
+ 0.5f
C9 LP LN 0.4f
.ends mirror
