HENMO I/Q LO divider and quad gate drive
.include circuit/henmo_iq.spice
.include bench/iq_stimulus.inc
.include bench/iq_start.inc

XDUT vdd 0 rfp rfn lo2p lo2n ifip ifin ifqp ifqn iref en
+ ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 henmo_iq

* rf terminated by the source, 50 ohm a side
RRFP rfp 0 50
RRFN rfn 0 50

.csparam flo2={flo2}
.csparam vlo2={vlo2}
.control
save v(xdut.xdiv.mp) v(xdut.xdiv.mn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)

* settle 10 ns for the divider and the LO lines, then 5 ns, about 12 LO periods
tran 2.5p 15n 0 2.5p
linearize v(xdut.xdiv.mp) v(xdut.xdiv.mn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
set wr_singlescale
wrdata iq_div.dat v(xdut.xdiv.mp)-v(xdut.xdiv.mn) v(xdut.loip)-v(xdut.loin) v(xdut.loqp)-v(xdut.loqn)
echo "flo2 = $&flo2" > iq_div.txt
echo "vlo2 = $&vlo2" >> iq_div.txt
echo "start = 1e-8" >> iq_div.txt
.endc
.end
