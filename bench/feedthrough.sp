HENMO LO to IF feedthrough
.include circuit/henmo.spice
.include bench/stimulus.inc
.include bench/tone.inc

* terminate the RF, the sources stay as 50 ohm
.param prf=-300

XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 henmo

.csparam flo={flo}
.csparam vlo={vlo}
.control
save v(ifp) v(ifn) v(xdut.lopg) v(xdut.long)

* settle 5 ns, then 24 whole LO periods
tran 2.5p 15n 5n 2.5p
linearize v(ifp) v(ifn) v(xdut.lopg) v(xdut.long)
set wr_singlescale
wrdata feedthrough.dat v(ifp)-v(ifn) v(xdut.lopg)-v(xdut.long)
echo "flo = $&flo" > feedthrough.txt
echo "vlo = $&vlo" >> feedthrough.txt
echo "start = 5e-9" >> feedthrough.txt
.endc
.end
