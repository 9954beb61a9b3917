HENMO I/Q IF common-mode settling from EN
.include circuit/henmo_iq.spice

XDUT vdd 0 rfp rfn lo2p lo2n ifip ifin ifqp ifqn iref en
+ ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 henmo_iq

.param flo=2.4e9 vlo2=0.4 ton=5n
.param flo2={2*flo}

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

* lo2 running throughout, 50 ohm a side, 20 ps edges
.param tlo2={1/flo2}
VLO2P lo2p_s 0 PWL(0 0 10p {vlo2/2} {tlo2/2-10p} {vlo2/2} {tlo2/2+10p} {-vlo2/2} {tlo2-10p} {-vlo2/2} {tlo2} 0) r=0
VLO2N lo2n_s 0 PWL(0 0 10p {-vlo2/2} {tlo2/2-10p} {-vlo2/2} {tlo2/2+10p} {vlo2/2} {tlo2-10p} {vlo2/2} {tlo2} 0) r=0
RLO2P lo2p_s lo2p 50
RLO2N lo2n_s lo2n 50

* divider start
* ngspice adds no noise, so a nominal divider can stay at its balanced point. For 150 ns from
* EN, which covers the bias's rise at every corner, a charge of cpush times dstart / 2 is put on
* each master output every 10 ns, in 20 ps and in opposite signs. It stands in for the noise that
* starts a real part, and its sign picks the start state. Both states are the same waveforms
* one LO2 period apart, so the IF common modes settle alike: this bench runs the first, and the
* enable bench the second.
.param dstart=0.05 cpush=50f
.param ipush={cpush*dstart/2/20p}
IPUSHP 0 xdut.xdiv.mp PWL(0 0
+ {ton} 0 {ton+5p} {ipush} {ton+20p} {ipush} {ton+25p} 0
+ {ton+10n} 0 {ton+10n+5p} {ipush} {ton+10n+20p} {ipush} {ton+10n+25p} 0
+ {ton+20n} 0 {ton+20n+5p} {ipush} {ton+20n+20p} {ipush} {ton+20n+25p} 0
+ {ton+30n} 0 {ton+30n+5p} {ipush} {ton+30n+20p} {ipush} {ton+30n+25p} 0
+ {ton+40n} 0 {ton+40n+5p} {ipush} {ton+40n+20p} {ipush} {ton+40n+25p} 0
+ {ton+50n} 0 {ton+50n+5p} {ipush} {ton+50n+20p} {ipush} {ton+50n+25p} 0
+ {ton+60n} 0 {ton+60n+5p} {ipush} {ton+60n+20p} {ipush} {ton+60n+25p} 0
+ {ton+70n} 0 {ton+70n+5p} {ipush} {ton+70n+20p} {ipush} {ton+70n+25p} 0
+ {ton+80n} 0 {ton+80n+5p} {ipush} {ton+80n+20p} {ipush} {ton+80n+25p} 0
+ {ton+90n} 0 {ton+90n+5p} {ipush} {ton+90n+20p} {ipush} {ton+90n+25p} 0
+ {ton+100n} 0 {ton+100n+5p} {ipush} {ton+100n+20p} {ipush} {ton+100n+25p} 0
+ {ton+110n} 0 {ton+110n+5p} {ipush} {ton+110n+20p} {ipush} {ton+110n+25p} 0
+ {ton+120n} 0 {ton+120n+5p} {ipush} {ton+120n+20p} {ipush} {ton+120n+25p} 0
+ {ton+130n} 0 {ton+130n+5p} {ipush} {ton+130n+20p} {ipush} {ton+130n+25p} 0
+ {ton+140n} 0 {ton+140n+5p} {ipush} {ton+140n+20p} {ipush} {ton+140n+25p} 0
IPUSHN xdut.xdiv.mn 0 PWL(0 0
+ {ton} 0 {ton+5p} {ipush} {ton+20p} {ipush} {ton+25p} 0
+ {ton+10n} 0 {ton+10n+5p} {ipush} {ton+10n+20p} {ipush} {ton+10n+25p} 0
+ {ton+20n} 0 {ton+20n+5p} {ipush} {ton+20n+20p} {ipush} {ton+20n+25p} 0
+ {ton+30n} 0 {ton+30n+5p} {ipush} {ton+30n+20p} {ipush} {ton+30n+25p} 0
+ {ton+40n} 0 {ton+40n+5p} {ipush} {ton+40n+20p} {ipush} {ton+40n+25p} 0
+ {ton+50n} 0 {ton+50n+5p} {ipush} {ton+50n+20p} {ipush} {ton+50n+25p} 0
+ {ton+60n} 0 {ton+60n+5p} {ipush} {ton+60n+20p} {ipush} {ton+60n+25p} 0
+ {ton+70n} 0 {ton+70n+5p} {ipush} {ton+70n+20p} {ipush} {ton+70n+25p} 0
+ {ton+80n} 0 {ton+80n+5p} {ipush} {ton+80n+20p} {ipush} {ton+80n+25p} 0
+ {ton+90n} 0 {ton+90n+5p} {ipush} {ton+90n+20p} {ipush} {ton+90n+25p} 0
+ {ton+100n} 0 {ton+100n+5p} {ipush} {ton+100n+20p} {ipush} {ton+100n+25p} 0
+ {ton+110n} 0 {ton+110n+5p} {ipush} {ton+110n+20p} {ipush} {ton+110n+25p} 0
+ {ton+120n} 0 {ton+120n+5p} {ipush} {ton+120n+20p} {ipush} {ton+120n+25p} 0
+ {ton+130n} 0 {ton+130n+5p} {ipush} {ton+130n+20p} {ipush} {ton+130n+25p} 0
+ {ton+140n} 0 {ton+140n+5p} {ipush} {ton+140n+20p} {ipush} {ton+140n+25p} 0

* rf terminated by the source, 50 ohm a side
RRFP rfp 0 50
RRFN rfn 0 50

* trim codes 32 through 1 kohm
VHIGH high 0 {vdd}
RTI5 high ti5 1k
RTI4 ti4 0 1k
RTI3 ti3 0 1k
RTI2 ti2 0 1k
RTI1 ti1 0 1k
RTI0 ti0 0 1k
RTQ5 high tq5 1k
RTQ4 tq4 0 1k
RTQ3 tq3 0 1k
RTQ2 tq2 0 1k
RTQ1 tq1 0 1k
RTQ0 tq0 0 1k

* next stage, 1 pF a side
XCIP ifip 0 cap_cmim w=25.8u l=25.8u
XCIN ifin 0 cap_cmim w=25.8u l=25.8u
XCQP ifqp 0 cap_cmim w=25.8u l=25.8u
XCQN ifqn 0 cap_cmim w=25.8u l=25.8u

.csparam flo={flo}
.csparam ton={ton}
.control
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.xdiv.mp) v(xdut.xdiv.mn)
tran 10p 625n 0 10p

* common modes and the master's output after EN rises, for the post
linearize v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.xdiv.mp) v(xdut.xdiv.mn)
set wr_singlescale
wrdata iq_settle.dat (v(ifip)+v(ifin))/2 (v(ifqp)+v(ifqn))/2 v(xdut.xdiv.mp)-v(xdut.xdiv.mn)
echo "flo = $&flo" > iq_settle.txt
echo "ton = $&ton" >> iq_settle.txt
.endc
.end
