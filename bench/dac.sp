HENMO trim DAC transfer
.include circuit/henmo_bias.spice
.include circuit/henmo_core.spice
.include circuit/henmo_dac.spice
.include bench/stimulus.inc
.include bench/tone.inc

* listed cells, the quad gates forced
XBIAS vdd 0 iref en rfp rfn lop lon rfpg rfng lopg_bias long_bias vbn vbp vbd dref henmo_bias
XCORE vdd 0 rfpg rfng lopg long ifp ifn vbn vbp dref t5 t4 t3 t2 t1 t0 cs5 cs4 cs3 cs2 cs1 cs0 csr henmo_core
XDAC vdd vbd cs5 cs4 cs3 cs2 cs1 cs0 csr henmo_dac
VFLP lopg 0 0.9
VFLN long 0 0.9

* each code is the average of the two held LO states, as the LO-on IF average is
* At rest both quad halves conduct, and the short quad's drain conductance then
* takes up to a fifth of each injected step, which no LO-on state does.
.csparam supply={vdd}
.csparam hold={vlo}
.control

* read VLO from the bias block
op
let vlo_bias = v(lopg_bias)
let high = vlo_bias + hold/2
let low = vlo_bias - hold/2
set high = "$&high"
set low = "$&low"
destroy

let code = 0
while code < 64

  * set the six pins from the code
  foreach bit 0 1 2 3 4 5
    let weight = 2^$bit
    let level = supply*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter vt$bit dc = $&level
  end

  * average the two held states
  alter vflp dc = $high
  alter vfln dc = $low
  op
  let offset_high = v(ifp) - v(ifn)
  set offset_high = "$&offset_high"
  destroy
  alter vflp dc = $low
  alter vfln dc = $high
  op
  let offset = (v(ifp) - v(ifn) + $offset_high)/2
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
