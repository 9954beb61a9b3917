HENMO I/Q supply current
.include circuit/henmo_iq.spice
.include bench/iq_stimulus.inc
.include bench/iq_start.inc
.include bench/tone.inc

XDUT vdd 0 rfp rfn lo2p lo2n ifip ifin ifqp ifqn iref en
+ ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 henmo_iq

* code 63 on both channels dumps every DAC unit, the largest supply current
.param code=63

.control
save i(vdd)
tran 2.5p 15n 0 2.5p

* average over 24 whole LO periods after settling, reference current included
meas tran idd_avg avg i(vdd) from=5n to=15n
let idd_ma = -1000*idd_avg
print idd_ma
.endc
.end
