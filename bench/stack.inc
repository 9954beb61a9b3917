* HENMO stack from its block files

* blocks that extraction renumbers, so their devices are probed here
.include circuit/henmo_gm.spice
.include circuit/henmo_quad.spice
.include circuit/henmo_load.spice
.include circuit/henmo_dacsw.spice
.include bench/stack_dac.inc

XGM vdd 0 rfpg rfng sp sn tail vbn vbp dref henmo_gm
XQUAD 0 lopg long sp sn ifp ifn henmo_quad
XLOAD vdd 0 ifp ifn henmo_load
XSW vdd 0 ifp ifn t5 t4 t3 t2 t1 t0 cs5 cs4 cs3 cs2 cs1 cs0 csr henmo_dacsw
XDAC vdd vbd cs5 cs4 cs3 cs2 cs1 cs0 csr stack_dac

* wire loads, from the extracted core
CWSP sp 0 38.5f
CWSN sn 0 38.6f
CWTAIL tail 0 75.6f
CWIFP ifp 0 21.8f
CWIFN ifn 0 24.5f
CWRFP rfpg 0 13.5f
CWRFN rfng 0 10.3f
CWLOP lopg 0 18.5f
CWLON long 0 20.2f
