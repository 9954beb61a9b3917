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

* hold LOPG high, then LONG high
alter vflp dc = $high
alter vfln dc = $low
op
let i1 = @n.xquad.xm1.nsg13_lv_nmos[ids]
let i2 = @n.xquad.xm2.nsg13_lv_nmos[ids]
let i3 = @n.xquad.xm3.nsg13_lv_nmos[ids]
let i4 = @n.xquad.xm4.nsg13_lv_nmos[ids]
let share_a = i1/(i1 + i2)
let share_b = i3/(i3 + i4)
alter vflp dc = $low
alter vfln dc = $high
op
let i1 = @n.xquad.xm1.nsg13_lv_nmos[ids]
let i2 = @n.xquad.xm2.nsg13_lv_nmos[ids]
let i3 = @n.xquad.xm3.nsg13_lv_nmos[ids]
let i4 = @n.xquad.xm4.nsg13_lv_nmos[ids]
let share_c = i2/(i1 + i2)
let share_d = i4/(i3 + i4)
let share_a = op2.share_a
let share_b = op2.share_b

* report the least share of the four
let least = share_a
if share_b < least
  let least = share_b
end
if share_c < least
  let least = share_c
end
if share_d < least
  let least = share_d
end
echo "held gates $high V and $low V, shares $&share_a $&share_b $&share_c $&share_d"
let on_pct = 100*least
print on_pct
.endc
.end
