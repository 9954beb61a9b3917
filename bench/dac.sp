HENMO trim DAC transfer
.include circuit/henmo.spice
.include bench/stimulus.inc

XDUT vdd 0 rfp rfn lop lon ifp ifn iref en t5 t4 t3 t2 t1 t0 henmo

* the coupling caps are open, so the LO rests at VLO
.csparam supply={vdd}
.control
let code = 0
while code < 64

  * set the six pins from the code
  foreach bit 0 1 2 3 4 5
    let weight = 2^$bit
    let level = supply*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter vt$bit dc = $&level
  end

  op
  let offset = v(ifp) - v(ifn)
  if code = 0
    echo "$&code $&offset" > dac.txt
  else
    echo "$&code $&offset" >> dac.txt
  end
  destroy
  let code = code + 1
end
.endc
.end
