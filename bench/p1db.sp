HENMO input 1 dB compression
.include circuit/henmo.spice
.include bench/stimulus.inc

XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 henmo

* rf staircase, available power per 60 ns window
* The first level is the small-signal reference. Each window settles 10 ns and then
* holds one whole IF period.
.param p0=-40 p1=-24 p2=-20 p3=-17 p4=-15 p5=-13 p6=-11 p7=-9 p8=-7
.param tstep=60n tedge=20p
.param a0={sqrt(0.8*pwr(10, p0/10))} a1={sqrt(0.8*pwr(10, p1/10))} a2={sqrt(0.8*pwr(10, p2/10))}
.param a3={sqrt(0.8*pwr(10, p3/10))} a4={sqrt(0.8*pwr(10, p4/10))} a5={sqrt(0.8*pwr(10, p5/10))}
.param a6={sqrt(0.8*pwr(10, p6/10))} a7={sqrt(0.8*pwr(10, p7/10))} a8={sqrt(0.8*pwr(10, p8/10))}
VLEVEL level 0 PWL(0 {a0} {tstep} {a0} {tstep+tedge} {a1} {2*tstep} {a1} {2*tstep+tedge} {a2}
+ {3*tstep} {a2} {3*tstep+tedge} {a3} {4*tstep} {a3} {4*tstep+tedge} {a4} {5*tstep} {a4}
+ {5*tstep+tedge} {a5} {6*tstep} {a5} {6*tstep+tedge} {a6} {7*tstep} {a6} {7*tstep+tedge} {a7}
+ {8*tstep} {a7} {8*tstep+tedge} {a8})
BRFP rfp_s 0 V = 0.5*v(level)*sin(2*pi*frf*time)
BRFN rfn_s 0 V = -0.5*v(level)*sin(2*pi*frf*time)
RRFP rfp_s rfp 50
RRFN rfn_s rfn 50

.csparam frf={frf}
.csparam flo={flo}
.csparam tstep={tstep}
.csparam p0={p0}
.csparam p1={p1}
.csparam p2={p2}
.csparam p3={p3}
.csparam p4={p4}
.csparam p5={p5}
.csparam p6={p6}
.csparam p7={p7}
.csparam p8={p8}
.control
save v(ifp) v(ifn) v(xdut.rfpg) v(xdut.rfng)
tran 5p 540n 0 5p
linearize v(ifp) v(ifn) v(xdut.rfpg) v(xdut.rfng)
set wr_singlescale
wrdata p1db.dat v(ifp)-v(ifn) v(xdut.rfpg)-v(xdut.rfng)

* windows and their levels for the post
echo "frf = $&frf" > p1db.txt
echo "flo = $&flo" >> p1db.txt
echo "step = $&tstep" >> p1db.txt
echo "settle = 10e-9" >> p1db.txt
echo "p0 = $&p0" >> p1db.txt
echo "p1 = $&p1" >> p1db.txt
echo "p2 = $&p2" >> p1db.txt
echo "p3 = $&p3" >> p1db.txt
echo "p4 = $&p4" >> p1db.txt
echo "p5 = $&p5" >> p1db.txt
echo "p6 = $&p6" >> p1db.txt
echo "p7 = $&p7" >> p1db.txt
echo "p8 = $&p8" >> p1db.txt
.endc
.end
