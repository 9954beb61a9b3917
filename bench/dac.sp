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
  let rest = code
  let bit = floor(rest/32)
  let level = bit*supply
  alter vt5 dc = $&level
  let rest = rest - 32*bit
  let bit = floor(rest/16)
  let level = bit*supply
  alter vt4 dc = $&level
  let rest = rest - 16*bit
  let bit = floor(rest/8)
  let level = bit*supply
  alter vt3 dc = $&level
  let rest = rest - 8*bit
  let bit = floor(rest/4)
  let level = bit*supply
  alter vt2 dc = $&level
  let rest = rest - 4*bit
  let bit = floor(rest/2)
  let level = bit*supply
  alter vt1 dc = $&level
  let rest = rest - 2*bit
  let level = rest*supply
  alter vt0 dc = $&level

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
