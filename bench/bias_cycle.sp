ecl_bias_1 with ecl_buf_1, ecl_latch_1, ecl_div2_1 and ecl_and2_1: power-up with PD asserted, standby, release, settled bias
* ============================================================================
*  bias_cycle.sp    power-down, release and settled bias of a row
* ============================================================================

* The supplies ramp up from zero with PD asserted, so no operating point is
* needed at the start. PD is released at 3 us and the row settles by 6 us.
* Gear integration and a tight reltol keep the HBTs' self-heating nodes from
* stalling the time step at 125 C. The divider's holding latch regenerates as
* its tail comes on after the release, and at second order the step stalls
* there at the hot corner, so the integration is held to first order.

.option method=gear maxord=1 reltol=1e-4

* supplies, each cell on its own meter
vcc   vcc      0      pwl(0 0 1u {vdd})
vee   vee      0      0
vmb   vcc      vcc_b  0
vmu   vcc      vcc_u  0
vml   vcc      vcc_l  0
vmd   vcc      vcc_d  0
vma   vcc      vcc_a  0
vpd   pd       0      pwl(0 0 1u {vdd} 3u {vdd} 3.01u 0)

xbias pd vcc_b vee vcs vref ecl_bias_1

* 10 uA pushed into VCS while PD is asserted, to read the clamp's resistance
iprobe 0 vcs pwl(0 0 2.2u 0 2.21u 10u 2.6u 10u 2.61u 0)

* a buffer at L0, A high
va    a        0      pwl(0 0 1u {vdd})
van   a_n      0      pwl(0 0 1u {vdd - 0.4})
xdut  a a_n y y_n vcc_u vee vcs vref ecl_buf_1

* a latch, transparent with D high
xlat  a a_n a a_n q q_n vcc_l vee vcs vref ecl_latch_1

* a divider, CK high
xdiv  a a_n q2 q2_n vcc_d vee vcs vref ecl_div2_1

* an AND gate, A and B high
xand  a a_n a a_n y3 y3_n vcc_a vee vcs vref ecl_and2_1

* The divider's master holds with CK high and would come up at its balance
* point, so 10 uA across m and m_n steers it to m = 1 through the release.
* The current flows from one load to the other and adds nothing to the
* supply current.
ikeep xdiv.m_n xdiv.m pwl(0 0 2.95u 0 2.96u 10u 3.5u 10u 3.51u 0)

.control
save all
save @q.xbias.xq1.qnpn13g2[ic] @q.xbias.xq2.qnpn13g2[ic] @q.xbias.xq3.qnpn13g2[ic]
save @q.xbias.xqf.qnpn13g2[ic] @q.xbias.xqr.qnpn13g2[ic] @q.xbias.xqv.qnpn13g2[ic]
save @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xq2.qnpn13g2[ic] @q.xdut.xq3.qnpn13g2[ic]
tran 1n 6u 0 0.5n uic

* ---- standby, PD asserted ----------------------------------------------------
* One name for all five meters keeps signoff's one-line summary of the bench
* short enough to hold every figure.
foreach meter b u l d a
    meas tran standby_a find i(vm$meter) at=2.9u
    echo "standby $meter $&standby_a"
end
meas tran clamp_v find v(vcs) at=2.5u

* ---- every HBT: Vce and collector current -------------------------------------
let vce_b_q1 = v(xbias.q1c) - v(xbias.e)
let vce_b_q2 = v(xbias.vgp) - v(xbias.e2)
let vce_b_q3 = v(xbias.q3c) - v(xbias.vb)
let vce_b_qf = v(xbias.qfc) - v(vcs)
let vce_b_qr = v(vcs) - v(xbias.vsense)
let vce_b_qv = v(xbias.vd) - v(xbias.vrefe)
let vce_u_q1 = v(y_n) - v(xdut.tail)
let vce_u_q2 = v(y) - v(xdut.tail)
let vce_u_q3 = v(xdut.sink) - v(xdut.source)
let ic_b_q1 = @q.xbias.xq1.qnpn13g2[ic]
let ic_b_q2 = @q.xbias.xq2.qnpn13g2[ic]
let ic_b_q3 = @q.xbias.xq3.qnpn13g2[ic]
let ic_b_qf = @q.xbias.xqf.qnpn13g2[ic]
let ic_b_qr = @q.xbias.xqr.qnpn13g2[ic]
let ic_b_qv = @q.xbias.xqv.qnpn13g2[ic]
let ic_u_q1 = @q.xdut.xq1.qnpn13g2[ic]
let ic_u_q2 = @q.xdut.xq2.qnpn13g2[ic]
let ic_u_q3 = @q.xdut.xq3.qnpn13g2[ic]

* Vce powered down (2.9 us) and settled (5.99 us), and the time after the
* release spent above 1.40 V with more than 10 % of the settled current
foreach device b_q1 b_q2 b_q3 b_qf b_qr b_qv u_q1 u_q2 u_q3
    meas tran vce_down find vce_$device at=2.9u
    meas tran vce_on find vce_$device at=5.99u
    meas tran ic_on find ic_$device at=5.99u
    let over = (vce_$device gt 1.40) * (ic_$device gt 0.1 * ic_on)
    meas tran over_s integ over from=3u to=6u
    echo "hbt $device vce_down $&vce_down vce_on $&vce_on over_s $&over_s"
end

* The latch's device currents are not read, because the extracted netlist
* renumbers its devices, so its HBTs give Vce alone and stay out of the
* release figure.
let vce_l_qc1 = v(xlat.core_ed) - v(xlat.core_tail)
let vce_l_qc2 = v(xlat.core_eh) - v(xlat.core_tail)
let vce_l_qd1 = v(q_n) - v(xlat.core_ed)
let vce_l_qd2 = v(q) - v(xlat.core_ed)
let vce_l_qh1 = v(q_n) - v(xlat.core_eh)
let vce_l_qh2 = v(q) - v(xlat.core_eh)
let vce_l_qt  = v(xlat.core_tail) - v(xlat.core_source)
let vce_l_ef_qf1 = v(vcc_l) - v(xlat.ckl)
let vce_l_ef_qf2 = v(vcc_l) - v(xlat.ckl_n)
let vce_l_ef_qs1 = v(xlat.ef_sink1) - v(xlat.ef_source1)
let vce_l_ef_qs2 = v(xlat.ef_sink2) - v(xlat.ef_source2)
foreach device l_qc1 l_qc2 l_qd1 l_qd2 l_qh1 l_qh2 l_qt l_ef_qf1 l_ef_qf2 l_ef_qs1 l_ef_qs2
    meas tran vce_down find vce_$device at=2.9u
    meas tran vce_on find vce_$device at=5.99u
    echo "hbt_vce $device vce_down $&vce_down vce_on $&vce_on"
end

* the divider likewise
let vce_d_slave_qc1  = v(xdiv.slave_ed) - v(xdiv.slave_tail)
let vce_d_slave_qc2  = v(xdiv.slave_eh) - v(xdiv.slave_tail)
let vce_d_slave_qd1  = v(q2_n) - v(xdiv.slave_ed)
let vce_d_slave_qd2  = v(q2) - v(xdiv.slave_ed)
let vce_d_slave_qh1  = v(q2_n) - v(xdiv.slave_eh)
let vce_d_slave_qh2  = v(q2) - v(xdiv.slave_eh)
let vce_d_slave_qt   = v(xdiv.slave_tail) - v(xdiv.slave_source)
let vce_d_master_qc1 = v(xdiv.master_ed) - v(xdiv.master_tail)
let vce_d_master_qc2 = v(xdiv.master_eh) - v(xdiv.master_tail)
let vce_d_master_qd1 = v(xdiv.m_n) - v(xdiv.master_ed)
let vce_d_master_qd2 = v(xdiv.m) - v(xdiv.master_ed)
let vce_d_master_qh1 = v(xdiv.m_n) - v(xdiv.master_eh)
let vce_d_master_qh2 = v(xdiv.m) - v(xdiv.master_eh)
let vce_d_master_qt  = v(xdiv.master_tail) - v(xdiv.master_source)
let vce_d_ef_qf1     = v(vcc_d) - v(xdiv.ckl)
let vce_d_ef_qf2     = v(vcc_d) - v(xdiv.ckl_n)
let vce_d_ef_qs1     = v(xdiv.ef_sink1) - v(xdiv.ef_source1)
let vce_d_ef_qs2     = v(xdiv.ef_sink2) - v(xdiv.ef_source2)
foreach device d_slave_qc1 d_slave_qc2 d_slave_qd1 d_slave_qd2 d_slave_qh1 d_slave_qh2 d_slave_qt d_master_qc1 d_master_qc2 d_master_qd1 d_master_qd2 d_master_qh1 d_master_qh2 d_master_qt d_ef_qf1 d_ef_qf2 d_ef_qs1 d_ef_qs2
    meas tran vce_down find vce_$device at=2.9u
    meas tran vce_on find vce_$device at=5.99u
    echo "hbt_vce $device vce_down $&vce_down vce_on $&vce_on"
end

* the AND gate likewise
let vce_a_gate_qc1 = v(xand.ea) - v(xand.gate_tail)
let vce_a_gate_qc2 = v(xand.ez) - v(xand.gate_tail)
let vce_a_gate_qt  = v(xand.gate_tail) - v(xand.gate_source)
let vce_a_qa1      = v(y3_n) - v(xand.ea)
let vce_a_qa2      = v(y3) - v(xand.ea)
let vce_a_qz       = v(y3) - v(xand.ez)
let vce_a_ef_qf1   = v(vcc_a) - v(xand.bl)
let vce_a_ef_qf2   = v(vcc_a) - v(xand.bl_n)
let vce_a_ef_qs1   = v(xand.ef_sink1) - v(xand.ef_source1)
let vce_a_ef_qs2   = v(xand.ef_sink2) - v(xand.ef_source2)
foreach device a_gate_qc1 a_gate_qc2 a_gate_qt a_qa1 a_qa2 a_qz a_ef_qf1 a_ef_qf2 a_ef_qs1 a_ef_qs2
    meas tran vce_down find vce_$device at=2.9u
    meas tran vce_on find vce_$device at=5.99u
    echo "hbt_vce $device vce_down $&vce_down vce_on $&vce_on"
end

* ---- start-up and settled bias --------------------------------------------------
meas tran vcs_final find v(vcs) at=5.99u
let away = abs(v(vcs) - vcs_final) gt 0.01 * vcs_final
meas tran settled_s when away=0.5 fall=last from=3u
meas tran vr_v find v(xdut.source) at=5.99u
meas tran vref_v find v(vref) at=5.99u
meas tran vcc_v find v(vcc) at=5.99u
meas tran low_v find v(y_n) at=5.99u
meas tran supply_bias_a find i(vmb) at=5.99u
meas tran vb_v find v(xbias.vb) at=5.99u
.endc
.end
