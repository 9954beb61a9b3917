* HENMO I/Q divider start

* A symmetric divider sits at its balanced point in a nominal run, since ngspice adds no noise.
* The operating point is left there, where every LO line rests at mid-rail and its coupling
* capacitor holds the LO average, and a charge of cpush times dstart / 2 is put on each master
* output in 20 ps, 50 ps after the start, in opposite signs. The sign of dstart picks the start
* state, and dstart is the step that it gives the master's differential output.
.param dstart=0.05 cpush=50f
.param ipush={cpush*dstart/2/20p}
IPUSHP 0 xdut.xdiv.mp PULSE(0 {ipush} 50p 5p 5p 15p 1)
IPUSHN xdut.xdiv.mn 0 PULSE(0 {ipush} 50p 5p 5p 15p 1)
