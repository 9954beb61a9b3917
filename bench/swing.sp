HENMO stack headroom at -16 dBm
.include bench/stimulus.inc
.include bench/tone.inc
.include bench/stack.inc

XBIAS vdd 0 iref en rfp rfn lop lon rfpg rfng lopg long vbn vbp vbd dref henmo_bias

* the 1 dB input of the transconductor
.param prf=-16

.control
save @n.xgm.xmt.nsg13_lv_nmos[vds] @n.xgm.xmt.nsg13_lv_nmos[vdss]
save @n.xgm.xmp.nsg13_lv_nmos[vds] @n.xgm.xmp.nsg13_lv_nmos[vdss]
save @n.xgm.xmn.nsg13_lv_nmos[vds] @n.xgm.xmn.nsg13_lv_nmos[vdss]
save @n.xquad.xm1.nsg13_lv_nmos[vds] @n.xquad.xm1.nsg13_lv_nmos[vdss]
save @n.xquad.xm2.nsg13_lv_nmos[vds] @n.xquad.xm2.nsg13_lv_nmos[vdss]
save @n.xquad.xm3.nsg13_lv_nmos[vds] @n.xquad.xm3.nsg13_lv_nmos[vdss]
save @n.xquad.xm4.nsg13_lv_nmos[vds] @n.xquad.xm4.nsg13_lv_nmos[vdss]
save @n.xgm.xmp.nsg13_lv_nmos[ids] @n.xgm.xmn.nsg13_lv_nmos[ids]
save @n.xgm.xbp.nsg13_lv_pmos[ids] @n.xgm.xbn.nsg13_lv_pmos[ids]
save @n.xdac.xmr.nsg13_lv_pmos[vds] @n.xdac.xmr.nsg13_lv_pmos[vdss]
save @n.xdac.xb0.nsg13_lv_pmos[vds] @n.xdac.xb0.nsg13_lv_pmos[vdss]
save @n.xdac.xb1.nsg13_lv_pmos[vds] @n.xdac.xb1.nsg13_lv_pmos[vdss]
save @n.xdac.xb2.nsg13_lv_pmos[vds] @n.xdac.xb2.nsg13_lv_pmos[vdss]
save @n.xdac.xb3.nsg13_lv_pmos[vds] @n.xdac.xb3.nsg13_lv_pmos[vdss]
save @n.xdac.xb4.nsg13_lv_pmos[vds] @n.xdac.xb4.nsg13_lv_pmos[vdss]
save @n.xdac.xb5.nsg13_lv_pmos[vds] @n.xdac.xb5.nsg13_lv_pmos[vdss]
save @n.xgm.xmt.nsg13_lv_nmos[ids] v(ifp) v(sp) v(tail) v(lopg) v(rfpg)

* operating point for the datasheet
op
let op_tail_ma = 1000*@n.xgm.xmt.nsg13_lv_nmos[ids]
let op_bleed_ma = 1000*@n.xgm.xbp.nsg13_lv_pmos[ids]
let op_if_v = v(ifp)
let op_sp_v = v(sp)
let op_tail_v = v(tail)
let op_vlo_v = v(lopg)
let op_vrf_v = v(rfpg)
print op_tail_ma op_bleed_ma op_if_v op_sp_v op_tail_v op_vlo_v op_vrf_v
destroy

tran 2.5p 55n 0 2.5p

* least pair current and least quad current on each side, against the bleed
let quad_p = @n.xgm.xmp.nsg13_lv_nmos[ids] - @n.xgm.xbp.nsg13_lv_pmos[ids]
let quad_n = @n.xgm.xmn.nsg13_lv_nmos[ids] - @n.xgm.xbn.nsg13_lv_pmos[ids]
meas tran pair_least_a min @n.xgm.xmp.nsg13_lv_nmos[ids] from=5n to=55n
meas tran quad_least_a min quad_p from=5n to=55n
meas tran quad_least_b min quad_n from=5n to=55n
let quad_least_ua = 1e6*quad_least_a
if quad_least_b < quad_least_a
  let quad_least_ua = 1e6*quad_least_b
end
print quad_least_ua

* least Vds - Vdsat of each device over one IF period after settling
let m_tail = @n.xgm.xmt.nsg13_lv_nmos[vds] - @n.xgm.xmt.nsg13_lv_nmos[vdss]
let m_pairp = @n.xgm.xmp.nsg13_lv_nmos[vds] - @n.xgm.xmp.nsg13_lv_nmos[vdss]
let m_pairn = @n.xgm.xmn.nsg13_lv_nmos[vds] - @n.xgm.xmn.nsg13_lv_nmos[vdss]
let m_quad1 = @n.xquad.xm1.nsg13_lv_nmos[vds] - @n.xquad.xm1.nsg13_lv_nmos[vdss]
let m_quad2 = @n.xquad.xm2.nsg13_lv_nmos[vds] - @n.xquad.xm2.nsg13_lv_nmos[vdss]
let m_quad3 = @n.xquad.xm3.nsg13_lv_nmos[vds] - @n.xquad.xm3.nsg13_lv_nmos[vdss]
let m_quad4 = @n.xquad.xm4.nsg13_lv_nmos[vds] - @n.xquad.xm4.nsg13_lv_nmos[vdss]
meas tran tail_min min m_tail from=5n to=55n
meas tran pairp_min min m_pairp from=5n to=55n
meas tran pairn_min min m_pairn from=5n to=55n
meas tran quad1_min min m_quad1 from=5n to=55n
meas tran quad2_min min m_quad2 from=5n to=55n
meas tran quad3_min min m_quad3 from=5n to=55n
meas tran quad4_min min m_quad4 from=5n to=55n

* report the least of the seven
let least = tail_min
if pairp_min < least
  let least = pairp_min
end
if pairn_min < least
  let least = pairn_min
end
if quad1_min < least
  let least = quad1_min
end
if quad2_min < least
  let least = quad2_min
end
if quad3_min < least
  let least = quad3_min
end
if quad4_min < least
  let least = quad4_min
end
let margin_mv = 1000*least
print margin_mv

* least Vds - Vdsat of the DAC sources, the dumped ones included
* Each bit and the mid-scale source is one device of its units in the stack.
let m_dac_r = @n.xdac.xmr.nsg13_lv_pmos[vds] - @n.xdac.xmr.nsg13_lv_pmos[vdss]
let m_dac_0 = @n.xdac.xb0.nsg13_lv_pmos[vds] - @n.xdac.xb0.nsg13_lv_pmos[vdss]
let m_dac_1 = @n.xdac.xb1.nsg13_lv_pmos[vds] - @n.xdac.xb1.nsg13_lv_pmos[vdss]
let m_dac_2 = @n.xdac.xb2.nsg13_lv_pmos[vds] - @n.xdac.xb2.nsg13_lv_pmos[vdss]
let m_dac_3 = @n.xdac.xb3.nsg13_lv_pmos[vds] - @n.xdac.xb3.nsg13_lv_pmos[vdss]
let m_dac_4 = @n.xdac.xb4.nsg13_lv_pmos[vds] - @n.xdac.xb4.nsg13_lv_pmos[vdss]
let m_dac_5 = @n.xdac.xb5.nsg13_lv_pmos[vds] - @n.xdac.xb5.nsg13_lv_pmos[vdss]
meas tran dac_r min m_dac_r from=5n to=55n
meas tran dac_0 min m_dac_0 from=5n to=55n
meas tran dac_1 min m_dac_1 from=5n to=55n
meas tran dac_2 min m_dac_2 from=5n to=55n
meas tran dac_3 min m_dac_3 from=5n to=55n
meas tran dac_4 min m_dac_4 from=5n to=55n
meas tran dac_5 min m_dac_5 from=5n to=55n
let dac_least = dac_r
foreach bit 0 1 2 3 4 5
  if dac_$bit < dac_least
    let dac_least = dac_$bit
  end
end
let dac_margin_mv = 1000*dac_least
print dac_margin_mv
.endc
.end
