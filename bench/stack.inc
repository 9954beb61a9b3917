* HENMO stack from its block files

* blocks that extraction renumbers, so their devices are probed here
.include circuit/henmo_gm.spice
.include circuit/henmo_quad.spice
.include circuit/henmo_load.spice
.include circuit/henmo_dacsw.spice

XGM vdd 0 rfpg rfng sp sn tail vbn vbp henmo_gm
XQUAD 0 lopg long sp sn ifp ifn henmo_quad
XLOAD vdd 0 ifp ifn henmo_load
XSW vdd 0 ifp ifn t5 t4 t3 t2 t1 t0 cs5 cs4 cs3 cs2 cs1 cs0 csr henmo_dacsw
XDAC 0 vbd cs5 cs4 cs3 cs2 cs1 cs0 csr henmo_dac

* wire loads, as estimated in the core
CWSP sp 0 15f
CWSN sn 0 15f
CWTAIL tail 0 10f
CWIFP ifp 0 20f
CWIFN ifn 0 20f
CWRFP rfpg 0 5f
CWRFN rfng 0 5f
CWLOP lopg 0 10f
CWLON long 0 10f
