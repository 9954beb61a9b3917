* HENMO bench stimulus

* defaults, a row's own value is placed after these
* vlo 0.35 V is chosen from the LO sweep, 0.1 dB under the gain plateau with 99.9% steering at tt
* A larger LO lifts SP and SN and takes the quad headroom at -16 dBm.
.param vlo=0.35 frf=2.42e9 flo=2.4e9 prf=-50 code=32
.param iref=20u
.param vrf={sqrt(800*1e-3*pwr(10, prf/10))}

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref {iref}
VEN en_s 0 {vdd}
REN en_s en 1k

* lo, 50 ohm a side, 20 ps edges
* each period starts at mid-swing, so the operating point charges the coupling caps to the LO average
.param tlo={1/flo}
VLOP lop_s 0 PWL(0 0 10p {vlo/2} {tlo/2-10p} {vlo/2} {tlo/2+10p} {-vlo/2} {tlo-10p} {-vlo/2} {tlo} 0) r=0
VLON lon_s 0 PWL(0 0 10p {-vlo/2} {tlo/2-10p} {-vlo/2} {tlo/2+10p} {vlo/2} {tlo-10p} {vlo/2} {tlo} 0) r=0
RLOP lop_s lop 50
RLON lon_s lon 50

* trim code, offset binary, each pin through 1 kohm
VT5 t5_s 0 {vdd*(floor(code/32)-2*floor(code/64))}
VT4 t4_s 0 {vdd*(floor(code/16)-2*floor(code/32))}
VT3 t3_s 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 t2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 t1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 t0_s 0 {vdd*(code-2*floor(code/2))}
RT5 t5_s t5 1k
RT4 t4_s t4 1k
RT3 t3_s t3 1k
RT2 t2_s t2 1k
RT1 t1_s t1 1k
RT0 t0_s t0 1k

* next stage, 1 pF a side
XCLP ifp 0 cap_cmim w=25.8u l=25.8u
XCLN ifn 0 cap_cmim w=25.8u l=25.8u

