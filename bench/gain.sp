HENMO conversion gain
.include circuit/henmo.spice
.include circuit/henmo_bias.spice
.include circuit/henmo_core.spice
.include circuit/henmo_dac.spice
.include bench/stimulus.inc
.include bench/tone.inc

XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 henmo

.csparam frf={frf}
.csparam flo={flo}
.csparam prf={prf}
.control
save v(ifp) v(ifn) v(xdut.rfpg) v(xdut.rfng)

* settle 5 ns, then one whole IF period
tran 2.5p 55n 5n 2.5p
linearize v(ifp) v(ifn) v(xdut.rfpg) v(xdut.rfng)
set wr_singlescale
wrdata gain.dat v(ifp)-v(ifn) v(xdut.rfpg)-v(xdut.rfng)
echo "frf = $&frf" > gain.txt
echo "flo = $&flo" >> gain.txt
echo "prf = $&prf" >> gain.txt
echo "start = 5e-9" >> gain.txt
.endc
.end
