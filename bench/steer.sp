HENMO LO steering
.include bench/stimulus.inc
.include bench/tone.inc
.include bench/stack.inc

* the bias outputs stay unloaded, so their levels can be read
XBIAS vdd 0 iref en rfp rfn lop lon rfpg_bias rfng_bias lopg_bias long_bias vbn vbp vbd dref henmo_bias

* gates forced through 1 kohm
VFRP rfpg_f 0 0.7
VFRN rfng_f 0 0.7
VFLP lopg_f 0 0.9
VFLN long_f 0 0.9
RFRP rfpg_f rfpg 1k
RFRN rfng_f rfng 1k
RFLP lopg_f lopg 1k
RFLN long_f long 1k

.csparam hold={vlo}
.control

* read VRF and VLO from the bias block
op
let vrf_bias = v(rfpg_bias)
let vlo_bias = v(lopg_bias)
let high = vlo_bias + hold/2
let low = vlo_bias - hold/2

* keep the levels as variables, since each op opens a new plot
set high = "$&high"
set low = "$&low"
alter vfrp dc = $&vrf_bias
alter vfrn dc = $&vrf_bias

* hold LOPG high, then LONG high, and keep each off-device share
* The off share is kept rather than the on share, because a variable holds only six digits.
alter vflp dc = $high
alter vfln dc = $low
op
let off = @n.xquad.xm2.nsg13_lv_nmos[ids]/(@n.xquad.xm1.nsg13_lv_nmos[ids] + @n.xquad.xm2.nsg13_lv_nmos[ids])
set off_a = "$&off"
let off = @n.xquad.xm4.nsg13_lv_nmos[ids]/(@n.xquad.xm3.nsg13_lv_nmos[ids] + @n.xquad.xm4.nsg13_lv_nmos[ids])
set off_b = "$&off"
alter vflp dc = $low
alter vfln dc = $high
op
let off = @n.xquad.xm1.nsg13_lv_nmos[ids]/(@n.xquad.xm1.nsg13_lv_nmos[ids] + @n.xquad.xm2.nsg13_lv_nmos[ids])
set off_c = "$&off"
let off = @n.xquad.xm3.nsg13_lv_nmos[ids]/(@n.xquad.xm3.nsg13_lv_nmos[ids] + @n.xquad.xm4.nsg13_lv_nmos[ids])
set off_d = "$&off"

* report the least on share of the four
let most = 0
foreach off $off_a $off_b $off_c $off_d
  if $off > most
    let most = $off
  end
end
echo "held gates $high V and $low V, off shares $off_a $off_b $off_c $off_d"
let on_pct = 100*(1 - most)
print on_pct
.endc
.end
