HENMO enable
.include circuit/henmo.spice

XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 henmo

.param vlo=0.35 flo=2.4e9 ton=60n

* supply
VDD vdd 0 {vdd}

* reference from a PMOS mirror on its own supply
* The mirror's drain cannot rise above the supply, so the pin keeps a real compliance while EN is low.
VDDR vddr 0 {vdd}
IREFB nref 0 20u
XRD nref nref vddr vddr sg13_lv_pmos w=8u l=1u
XRM irefm nref vddr vddr sg13_lv_pmos w=8u l=1u
VPIN irefm iref 0

* enable, low until ton, then a 1 ns edge through 1 kohm
VEN en_s 0 PWL(0 0 {ton} 0 {ton+1n} {vdd})
REN en_s en 1k

* lo running throughout, 50 ohm a side, 20 ps edges
.param tlo={1/flo}
VLOP lop_s 0 PWL(0 0 10p {vlo/2} {tlo/2-10p} {vlo/2} {tlo/2+10p} {-vlo/2} {tlo-10p} {-vlo/2} {tlo} 0) r=0
VLON lon_s 0 PWL(0 0 10p {-vlo/2} {tlo/2-10p} {-vlo/2} {tlo/2+10p} {vlo/2} {tlo-10p} {vlo/2} {tlo} 0) r=0
RLOP lop_s lop 50
RLON lon_s lon 50

* rf terminated by the source, 50 ohm a side
RRFP rfp 0 50
RRFN rfn 0 50

* trim code 32 through 1 kohm
VHIGH high 0 {vdd}
RT5 high t5 1k
RT4 t4 0 1k
RT3 t3 0 1k
RT2 t2 0 1k
RT1 t1 0 1k
RT0 t0 0 1k

* next stage, 1 pF a side
XCLP ifp 0 cap_cmim w=25.8u l=25.8u
XCLN ifn 0 cap_cmim w=25.8u l=25.8u

.csparam flo={flo}
.csparam ton={ton}
.control
save i(vdd) i(vpin) v(ifp) v(ifn)
tran 5p 460n 0 5p

* supply and reference currents with EN low, after the start
meas tran idd_low avg i(vdd) from=20n to=55n
meas tran iref_low avg i(vpin) from=20n to=55n
let off_supply_ua = -1e6*idd_low
let off_reference_ua = 1e6*iref_low
print off_supply_ua off_reference_ua

* common mode after EN rises, for the post
linearize v(ifp) v(ifn)
set wr_singlescale
wrdata enable.dat (v(ifp)+v(ifn))/2
echo "flo = $&flo" > enable.txt
echo "ton = $&ton" >> enable.txt
.endc
.end
