HENMO I/Q LO to IF feedthrough
.include circuit/henmo_iq.spice
.include bench/iq_stimulus.inc
.include bench/iq_start.inc
.include bench/tone.inc

XDUT vdd 0 rfp rfn lo2p lo2n ifip ifin ifqp ifqn iref en
+ ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 henmo_iq

* terminate the RF, the sources stay as 50 ohm
.param prf=-300

.csparam flo={flo}
.csparam vlo2={vlo2}
.control
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) v(lo2p) v(lo2n)

* settle 10 ns, then 24 whole LO periods
tran 2.5p 20n 10n 2.5p
linearize v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) v(lo2p) v(lo2n)
set wr_singlescale
wrdata iq_feedthrough.dat v(ifip)-v(ifin) v(ifqp)-v(ifqn) v(xdut.loip)-v(xdut.loin) v(xdut.loqp)-v(xdut.loqn) v(lo2p)-v(lo2n)
echo "flo = $&flo" > iq_feedthrough.txt
echo "vlo2 = $&vlo2" >> iq_feedthrough.txt
echo "start = 1e-8" >> iq_feedthrough.txt
.endc
.end
