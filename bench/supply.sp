HENMO supply current
.include circuit/henmo.spice
.include bench/stimulus.inc
.include bench/tone.inc

XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 henmo

* code 63 dumps every DAC unit, which is the largest supply current
.param code=63

.control
save i(vdd)
tran 2.5p 10n 0 2.5p

* average over 12 whole LO periods after settling, reference current included
meas tran idd_avg avg i(vdd) from=5n to=10n
let idd_ma = -1000*idd_avg
print idd_ma
.endc
.end
