HENMO I/Q conversion gain and image rejection
.include circuit/henmo_iq.spice
.include bench/iq_stimulus.inc
.include bench/iq_start.inc
.include bench/tone.inc

XDUT vdd 0 rfp rfn lo2p lo2n ifip ifin ifqp ifqn iref en
+ ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 henmo_iq

.csparam frf={frf}
.csparam flo={flo}
.csparam prf={prf}
.control
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.rfpg) v(xdut.rfng)

* settle 10 ns for the divider and the LO lines, then one whole IF period
tran 2.5p 60n 10n 2.5p
linearize v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.rfpg) v(xdut.rfng)
set wr_singlescale
wrdata iq_gain.dat v(ifip)-v(ifin) v(ifqp)-v(ifqn) v(xdut.rfpg)-v(xdut.rfng)
echo "frf = $&frf" > iq_gain.txt
echo "flo = $&flo" >> iq_gain.txt
echo "prf = $&prf" >> iq_gain.txt
echo "start = 1e-8" >> iq_gain.txt
.endc
.end
