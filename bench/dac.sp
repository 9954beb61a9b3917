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
.csparam hold={vlo}

* the code as a swept voltage, its six bits through the pins' own 1 kohm
* A DC sweep starts each code from the last code's solution, where one op a code starts
* from nothing and takes about eight times as long. The stimulus's bit sources are cut off
* in the control section, and each bit is floor((code + 0.25) / 2^k) mod 2, the 0.25 keeping
* a swept value a hair under an integer on its own code.
VCODE code 0 0
BT5 t5_c 0 V = {vdd}*(floor((v(code)+0.25)/32)-2*floor((v(code)+0.25)/64))
BT4 t4_c 0 V = {vdd}*(floor((v(code)+0.25)/16)-2*floor((v(code)+0.25)/32))
BT3 t3_c 0 V = {vdd}*(floor((v(code)+0.25)/8)-2*floor((v(code)+0.25)/16))
BT2 t2_c 0 V = {vdd}*(floor((v(code)+0.25)/4)-2*floor((v(code)+0.25)/8))
BT1 t1_c 0 V = {vdd}*(floor((v(code)+0.25)/2)-2*floor((v(code)+0.25)/4))
BT0 t0_c 0 V = {vdd}*(floor(v(code)+0.25)-2*floor((v(code)+0.25)/2))
RTC5 t5_c t5 1k
RTC4 t4_c t4 1k
RTC3 t3_c t3 1k
RTC2 t2_c t2 1k
RTC1 t1_c t1 1k
RTC0 t0_c t0 1k

.control

* cut the stimulus's bit sources off the pins
foreach bit 0 1 2 3 4 5
  alter rt$bit = 1e15
end

* read VLO from the bias block
op
let vlo_bias = v(lopg_bias)
let high = vlo_bias + hold/2
let low = vlo_bias - hold/2
set high = "$&high"
set low = "$&low"
destroy

* every code in each held state, then their average
alter vflp dc = $high
alter vfln dc = $low
dc vcode 0 63 1
let offset_high = v(ifp) - v(ifn)
set high_plot = $curplot
alter vflp dc = $low
alter vfln dc = $high
dc vcode 0 63 1
let offset = (v(ifp) - v(ifn) + {$high_plot}.offset_high)/2
let codes = length(offset)
if codes <> 64
  echo "dac: the sweep gave $&codes codes, 64 needed"
  quit 1
end
let code = 0
while code < 64
  let level = offset[code]
  if code = 0
    echo "$&code $&level" > dac.txt
  else
    echo "$&code $&level" >> dac.txt
  end
  let code = code + 1
end
.endc
.end
