HENMO LO steering
.include bench/stimulus.inc
.include bench/stack.inc

* the bias outputs stay unloaded, so their levels can be read
XBIAS vdd 0 iref en rfp rfn lop lon rfpg_bias rfng_bias lopg_bias long_bias vbn vbp vbd henmo_bias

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

* hold LOPG high, then LONG high, and keep each on-device share
alter vflp dc = $high
alter vfln dc = $low
op
let share = @n.xquad.xm1.nsg13_lv_nmos[ids]/(@n.xquad.xm1.nsg13_lv_nmos[ids] + @n.xquad.xm2.nsg13_lv_nmos[ids])
set share_a = "$&share"
let share = @n.xquad.xm3.nsg13_lv_nmos[ids]/(@n.xquad.xm3.nsg13_lv_nmos[ids] + @n.xquad.xm4.nsg13_lv_nmos[ids])
set share_b = "$&share"
alter vflp dc = $low
alter vfln dc = $high
op
let share = @n.xquad.xm2.nsg13_lv_nmos[ids]/(@n.xquad.xm1.nsg13_lv_nmos[ids] + @n.xquad.xm2.nsg13_lv_nmos[ids])
set share_c = "$&share"
let share = @n.xquad.xm4.nsg13_lv_nmos[ids]/(@n.xquad.xm3.nsg13_lv_nmos[ids] + @n.xquad.xm4.nsg13_lv_nmos[ids])
set share_d = "$&share"

* report the least share of the four
let least = 1
foreach share $share_a $share_b $share_c $share_d
  if $share < least
    let least = $share
  end
end
echo "held gates $high V and $low V, shares $share_a $share_b $share_c $share_d"
let on_pct = 100*least
print on_pct
.endc
.end
