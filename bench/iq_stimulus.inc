* HENMO I/Q pair bench stimulus

* defaults, a row's own value is placed after these
* flo is the mixing LO, and the divider halves flo2.
.param frf=2.42e9 flo=2.4e9 prf=-50 vlo2=0.4 code=32
.param codei={code} codeq={code}
.param flo2={2*flo}
.param iref=20u
.param vrf={sqrt(800*1e-3*pwr(10, prf/10))}

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref {iref}
VEN en_s 0 {vdd}
REN en_s en 1k

* lo2, 50 ohm a side, 20 ps edges
* vlo2 is the open-circuit differential peak. Each period starts at mid-swing,
* so the operating point charges the coupling capacitors to the LO2 average.
.param tlo2={1/flo2}
VLO2P lo2p_s 0 PWL(0 0 10p {vlo2/2} {tlo2/2-10p} {vlo2/2} {tlo2/2+10p} {-vlo2/2} {tlo2-10p} {-vlo2/2} {tlo2} 0) r=0
VLO2N lo2n_s 0 PWL(0 0 10p {-vlo2/2} {tlo2/2-10p} {-vlo2/2} {tlo2/2+10p} {vlo2/2} {tlo2-10p} {vlo2/2} {tlo2} 0) r=0
RLO2P lo2p_s lo2p 50
RLO2N lo2n_s lo2n 50

* trim codes, offset binary, each pin through 1 kohm
VTI5 ti5_s 0 {vdd*(floor(codei/32)-2*floor(codei/64))}
VTI4 ti4_s 0 {vdd*(floor(codei/16)-2*floor(codei/32))}
VTI3 ti3_s 0 {vdd*(floor(codei/8)-2*floor(codei/16))}
VTI2 ti2_s 0 {vdd*(floor(codei/4)-2*floor(codei/8))}
VTI1 ti1_s 0 {vdd*(floor(codei/2)-2*floor(codei/4))}
VTI0 ti0_s 0 {vdd*(codei-2*floor(codei/2))}
RTI5 ti5_s ti5 1k
RTI4 ti4_s ti4 1k
RTI3 ti3_s ti3 1k
RTI2 ti2_s ti2 1k
RTI1 ti1_s ti1 1k
RTI0 ti0_s ti0 1k
VTQ5 tq5_s 0 {vdd*(floor(codeq/32)-2*floor(codeq/64))}
VTQ4 tq4_s 0 {vdd*(floor(codeq/16)-2*floor(codeq/32))}
VTQ3 tq3_s 0 {vdd*(floor(codeq/8)-2*floor(codeq/16))}
VTQ2 tq2_s 0 {vdd*(floor(codeq/4)-2*floor(codeq/8))}
VTQ1 tq1_s 0 {vdd*(floor(codeq/2)-2*floor(codeq/4))}
VTQ0 tq0_s 0 {vdd*(codeq-2*floor(codeq/2))}
RTQ5 tq5_s tq5 1k
RTQ4 tq4_s tq4 1k
RTQ3 tq3_s tq3 1k
RTQ2 tq2_s tq2 1k
RTQ1 tq1_s tq1 1k
RTQ0 tq0_s tq0 1k

* next stage, 1 pF a side
XCIP ifip 0 cap_cmim w=25.8u l=25.8u
XCIN ifin 0 cap_cmim w=25.8u l=25.8u
XCQP ifqp 0 cap_cmim w=25.8u l=25.8u
XCQN ifqn 0 cap_cmim w=25.8u l=25.8u

