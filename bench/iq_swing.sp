HENMO I/Q stack headroom and LO at the quad gates at -16 dBm
.include bench/iq_stimulus.inc
.include bench/iq_start.inc
.include bench/tone.inc
.include bench/iq_stack.inc

XDUT vdd 0 rfp rfn lo2p lo2n ifip ifin ifqp ifqn iref en
+ ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 henmo_iq_stack

* the 1 dB input of the transconductor
.param prf=-16

.csparam flo={flo}
.control
save @n.xdut.xgmi.xmt.nsg13_lv_nmos[vds] @n.xdut.xgmi.xmt.nsg13_lv_nmos[vdss]
save @n.xdut.xgmi.xmp.nsg13_lv_nmos[vds] @n.xdut.xgmi.xmp.nsg13_lv_nmos[vdss]
save @n.xdut.xgmi.xmn.nsg13_lv_nmos[vds] @n.xdut.xgmi.xmn.nsg13_lv_nmos[vdss]
save @n.xdut.xquadi.xm1.nsg13_lv_nmos[vds] @n.xdut.xquadi.xm1.nsg13_lv_nmos[vdss]
save @n.xdut.xquadi.xm2.nsg13_lv_nmos[vds] @n.xdut.xquadi.xm2.nsg13_lv_nmos[vdss]
save @n.xdut.xquadi.xm3.nsg13_lv_nmos[vds] @n.xdut.xquadi.xm3.nsg13_lv_nmos[vdss]
save @n.xdut.xquadi.xm4.nsg13_lv_nmos[vds] @n.xdut.xquadi.xm4.nsg13_lv_nmos[vdss]
save @n.xdut.xgmi.xmp.nsg13_lv_nmos[ids] @n.xdut.xgmi.xmn.nsg13_lv_nmos[ids] @n.xdut.xgmi.xbp.nsg13_lv_pmos[ids] @n.xdut.xgmi.xbn.nsg13_lv_pmos[ids]
save @n.xdut.xgmq.xmt.nsg13_lv_nmos[vds] @n.xdut.xgmq.xmt.nsg13_lv_nmos[vdss]
save @n.xdut.xgmq.xmp.nsg13_lv_nmos[vds] @n.xdut.xgmq.xmp.nsg13_lv_nmos[vdss]
save @n.xdut.xgmq.xmn.nsg13_lv_nmos[vds] @n.xdut.xgmq.xmn.nsg13_lv_nmos[vdss]
save @n.xdut.xquadq.xm1.nsg13_lv_nmos[vds] @n.xdut.xquadq.xm1.nsg13_lv_nmos[vdss]
save @n.xdut.xquadq.xm2.nsg13_lv_nmos[vds] @n.xdut.xquadq.xm2.nsg13_lv_nmos[vdss]
save @n.xdut.xquadq.xm3.nsg13_lv_nmos[vds] @n.xdut.xquadq.xm3.nsg13_lv_nmos[vdss]
save @n.xdut.xquadq.xm4.nsg13_lv_nmos[vds] @n.xdut.xquadq.xm4.nsg13_lv_nmos[vdss]
save @n.xdut.xgmq.xmp.nsg13_lv_nmos[ids] @n.xdut.xgmq.xmn.nsg13_lv_nmos[ids] @n.xdut.xgmq.xbp.nsg13_lv_pmos[ids] @n.xdut.xgmq.xbn.nsg13_lv_pmos[ids]
save v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)

* settle 10 ns for the divider and the LO lines, then one whole IF period
tran 2.5p 60n 0 2.5p

* I channel, least quad current on either side against the bleed, and least Vds - Vdsat
let quad_ip = @n.xdut.xgmi.xmp.nsg13_lv_nmos[ids] - @n.xdut.xgmi.xbp.nsg13_lv_pmos[ids]
let quad_in = @n.xdut.xgmi.xmn.nsg13_lv_nmos[ids] - @n.xdut.xgmi.xbn.nsg13_lv_pmos[ids]
meas tran quad_ip_min min quad_ip from=10n to=60n
meas tran quad_in_min min quad_in from=10n to=60n
let m_mt_i = @n.xdut.xgmi.xmt.nsg13_lv_nmos[vds] - @n.xdut.xgmi.xmt.nsg13_lv_nmos[vdss]
meas tran min_mt_i min m_mt_i from=10n to=60n
let m_mp_i = @n.xdut.xgmi.xmp.nsg13_lv_nmos[vds] - @n.xdut.xgmi.xmp.nsg13_lv_nmos[vdss]
meas tran min_mp_i min m_mp_i from=10n to=60n
let m_mn_i = @n.xdut.xgmi.xmn.nsg13_lv_nmos[vds] - @n.xdut.xgmi.xmn.nsg13_lv_nmos[vdss]
meas tran min_mn_i min m_mn_i from=10n to=60n
let m_m1_i = @n.xdut.xquadi.xm1.nsg13_lv_nmos[vds] - @n.xdut.xquadi.xm1.nsg13_lv_nmos[vdss]
meas tran min_m1_i min m_m1_i from=10n to=60n
let m_m2_i = @n.xdut.xquadi.xm2.nsg13_lv_nmos[vds] - @n.xdut.xquadi.xm2.nsg13_lv_nmos[vdss]
meas tran min_m2_i min m_m2_i from=10n to=60n
let m_m3_i = @n.xdut.xquadi.xm3.nsg13_lv_nmos[vds] - @n.xdut.xquadi.xm3.nsg13_lv_nmos[vdss]
meas tran min_m3_i min m_m3_i from=10n to=60n
let m_m4_i = @n.xdut.xquadi.xm4.nsg13_lv_nmos[vds] - @n.xdut.xquadi.xm4.nsg13_lv_nmos[vdss]
meas tran min_m4_i min m_m4_i from=10n to=60n
let least = min_mt_i
foreach device mp_i mn_i m1_i m2_i m3_i m4_i
  if min_$device < least
    let least = min_$device
  end
end
let margin_i_mv = 1000*least

* Q channel, least quad current on either side against the bleed, and least Vds - Vdsat
let quad_qp = @n.xdut.xgmq.xmp.nsg13_lv_nmos[ids] - @n.xdut.xgmq.xbp.nsg13_lv_pmos[ids]
let quad_qn = @n.xdut.xgmq.xmn.nsg13_lv_nmos[ids] - @n.xdut.xgmq.xbn.nsg13_lv_pmos[ids]
meas tran quad_qp_min min quad_qp from=10n to=60n
meas tran quad_qn_min min quad_qn from=10n to=60n
let m_mt_q = @n.xdut.xgmq.xmt.nsg13_lv_nmos[vds] - @n.xdut.xgmq.xmt.nsg13_lv_nmos[vdss]
meas tran min_mt_q min m_mt_q from=10n to=60n
let m_mp_q = @n.xdut.xgmq.xmp.nsg13_lv_nmos[vds] - @n.xdut.xgmq.xmp.nsg13_lv_nmos[vdss]
meas tran min_mp_q min m_mp_q from=10n to=60n
let m_mn_q = @n.xdut.xgmq.xmn.nsg13_lv_nmos[vds] - @n.xdut.xgmq.xmn.nsg13_lv_nmos[vdss]
meas tran min_mn_q min m_mn_q from=10n to=60n
let m_m1_q = @n.xdut.xquadq.xm1.nsg13_lv_nmos[vds] - @n.xdut.xquadq.xm1.nsg13_lv_nmos[vdss]
meas tran min_m1_q min m_m1_q from=10n to=60n
let m_m2_q = @n.xdut.xquadq.xm2.nsg13_lv_nmos[vds] - @n.xdut.xquadq.xm2.nsg13_lv_nmos[vdss]
meas tran min_m2_q min m_m2_q from=10n to=60n
let m_m3_q = @n.xdut.xquadq.xm3.nsg13_lv_nmos[vds] - @n.xdut.xquadq.xm3.nsg13_lv_nmos[vdss]
meas tran min_m3_q min m_m3_q from=10n to=60n
let m_m4_q = @n.xdut.xquadq.xm4.nsg13_lv_nmos[vds] - @n.xdut.xquadq.xm4.nsg13_lv_nmos[vdss]
meas tran min_m4_q min m_m4_q from=10n to=60n
let least = min_mt_q
foreach device mp_q mn_q m1_q m2_q m3_q m4_q
  if min_$device < least
    let least = min_$device
  end
end
let margin_q_mv = 1000*least

let quad_least = quad_ip_min
foreach side quad_in_min quad_qp_min quad_qn_min
  if $side < quad_least
    let quad_least = $side
  end
end
let quad_least_ua = 1e6*quad_least
print margin_i_mv margin_q_mv quad_least_ua

* LO at the quad gates over the last 10 ns, for the post
linearize v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
set wr_singlescale
wrdata iq_lo.dat v(xdut.loip)-v(xdut.loin) v(xdut.loqp)-v(xdut.loqn)
echo "flo = $&flo" > iq_lo.txt
echo "start = 5e-8" >> iq_lo.txt
.endc
.end
