HENMO systematic offset
.include circuit/henmo.spice
.include circuit/henmo_bias.spice
.include circuit/henmo_core.spice
.include circuit/henmo_dac.spice
.include bench/stimulus.inc
.include bench/tone.inc

* rf terminated by its sources, lo running, code 32
.param prf=-300

XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 henmo

.control
save v(ifp) v(ifn)

* the gate bias settles with 4 kohm and 1 pF, then 12 whole LO periods are averaged
tran 2p 13n 8n 2p
let offset = v(ifp) - v(ifn)
meas tran offset_avg avg offset from=8n to=13n
let offset_signed_mv = 1000*offset_avg
let offset_mv = abs(offset_signed_mv)
print offset_signed_mv offset_mv
.endc
.end
