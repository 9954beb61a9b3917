HENMO noise with the quad held
.include bench/stimulus.inc

* listed cells, with the quad gates forced and the RF through the pins
XBIAS vdd 0 iref en rfp rfn lop lon rfpg rfng lopg_bias long_bias vbn vbp vbd henmo_bias
XCORE vdd 0 rfpg rfng lopg long ifp ifn vbn vbp t5 t4 t3 t2 t1 t0 cs5 cs4 cs3 cs2 cs1 cs0 csr henmo_core
XDAC 0 vbd cs5 cs4 cs3 cs2 cs1 cs0 csr henmo_dac

* bypass the coupling caps for the 20 MHz evaluation
* At 20 MHz the 1 pF caps would leave the 4 kohm gate resistors unshunted, which they never are at 2.4 GHz.
CBYP rfp rfpg 1u
CBYN rfn rfng 1u

* ideal gate levels, so the held state adds no resistor noise
VFLP lopg 0 0.9
VFLN long 0 0.9

.csparam hold={vlo}
.control

* read VLO from the bias block
op
let vlo_bias = v(lopg_bias)
let high = vlo_bias + hold/2
let low = vlo_bias - hold/2
set high = "$&high"
set low = "$&low"

* input noise at the 20 MHz IF, LOPG held high and then low
alter vflp dc = $high
alter vfln dc = $low
noise v(ifp,ifn) vrfp lin 1 20e6 20e6
setplot noise1
let inoise_high = inoise_spectrum
set inoise_high = "$&inoise_high"
alter vflp dc = $low
alter vfln dc = $high
noise v(ifp,ifn) vrfp lin 1 20e6 20e6
let inoise_low = inoise_spectrum
set inoise_low = "$&inoise_low"
echo "inoise_high = $inoise_high" > noise.txt
echo "inoise_low = $inoise_low" >> noise.txt
.endc
.end
