ecl_div2_1 Vce and Vbe of every HBT, powered, both clock levels and both Q
* ============================================================================
*  vce_div2.sp    Vce bench of ecl_div2_1, powered
* ============================================================================

* A fresh op puts the holding latch at its metastable point, so CK is walked
* by one DC sweep of vwalk, each point starting from the last. A DC sweep
* cannot toggle the divider by itself: at the clock's crossing both latches
* are half open, the loop through them inverts, and the solution settles on
* the balance point of both. Each crossing is therefore taken with a 100 uA
* steering current across the outputs of the latch that closes on it (m on
* a rising CK, Q on a falling one), in the direction it already holds, and
* the first unit steers Q to 0 to give the walk its start. The opening latch
* takes its new value from the circuit alone, and the steering is zero over
* the whole unit of each read. The opening latch flips against its own hold
* pair, which ngspice may reach only by gmin stepping, and states_reached
* shows that every read found the state it was meant to.
*
*   walk      0    2    4    6    8    10   12   14
*   CK        0    0    0    1    1    0    0    1
*   steer     Q=0       m=1       Q=1       m=0
*   read           s00       s11       s01       s10
*
* State sXY is CK = X, Q = Y. The master follows Q_N while CK is 0, so m is
* 1 in s00 and s11 and 0 in s01 and s10.
*
* Device currents cannot be read on the extracted netlist, so vce.tcl takes
* an HBT as on when its Vbe is above 0.6 V, as in vce_latch.sp.

.param vs = 0.4
.param isteer = 100u

* supplies
vcc vcc 0 {vdd}
vee vee 0 0

* row bias, PD tied to VEE
xbias vee vcc vee vcs vref ecl_bias_1

* clock at L0, ramped over one unit
vwalk walk 0 0
bck   ck   0 v = vdd - vs + vs * pwl(v(walk), 0,0, 4,0, 5,1, 8,1, 9,0, 12,0, 13,1, 15,1)
bckn  ck_n 0 v = vdd - vs * pwl(v(walk), 0,0, 4,0, 5,1, 8,1, 9,0, 12,0, 13,1, 15,1)

* steering, a positive current pulling the first node down
bsq   q      q_n      i = isteer * pwl(v(walk), 0,1, 1,1, 2,0, 7,0, 8,-1, 9,-1, 10,0, 15,0)
bsm   xdut.m xdut.m_n i = isteer * pwl(v(walk), 0,0, 3,0, 4,-1, 5,-1, 6,0, 11,0, 12,1, 13,1, 14,0, 15,0)

xdut ck ck_n q q_n vcc vee vcs vref ecl_div2_1

.control
set num_threads=1
dc vwalk 0 15 0.05

* ---- Vce of every HBT -------------------------------------------------------
let vce_slave_qc1  = v(xdut.slave_ed) - v(xdut.slave_tail)
let vce_slave_qc2  = v(xdut.slave_eh) - v(xdut.slave_tail)
let vce_slave_qd1  = v(q_n) - v(xdut.slave_ed)
let vce_slave_qd2  = v(q) - v(xdut.slave_ed)
let vce_slave_qh1  = v(q_n) - v(xdut.slave_eh)
let vce_slave_qh2  = v(q) - v(xdut.slave_eh)
let vce_slave_qt   = v(xdut.slave_tail) - v(xdut.slave_source)
let vce_master_qc1 = v(xdut.master_ed) - v(xdut.master_tail)
let vce_master_qc2 = v(xdut.master_eh) - v(xdut.master_tail)
let vce_master_qd1 = v(xdut.m_n) - v(xdut.master_ed)
let vce_master_qd2 = v(xdut.m) - v(xdut.master_ed)
let vce_master_qh1 = v(xdut.m_n) - v(xdut.master_eh)
let vce_master_qh2 = v(xdut.m) - v(xdut.master_eh)
let vce_master_qt  = v(xdut.master_tail) - v(xdut.master_source)
let vce_ef_qf1     = v(vcc) - v(xdut.ckl)
let vce_ef_qf2     = v(vcc) - v(xdut.ckl_n)
let vce_ef_qs1     = v(xdut.ef_sink1) - v(xdut.ef_source1)
let vce_ef_qs2     = v(xdut.ef_sink2) - v(xdut.ef_source2)

* ---- Vbe of every HBT -------------------------------------------------------
let vbe_slave_qc1  = v(xdut.ckl) - v(xdut.slave_tail)
let vbe_slave_qc2  = v(xdut.ckl_n) - v(xdut.slave_tail)
let vbe_slave_qd1  = v(xdut.m) - v(xdut.slave_ed)
let vbe_slave_qd2  = v(xdut.m_n) - v(xdut.slave_ed)
let vbe_slave_qh1  = v(q) - v(xdut.slave_eh)
let vbe_slave_qh2  = v(q_n) - v(xdut.slave_eh)
let vbe_slave_qt   = v(vcs) - v(xdut.slave_source)
let vbe_master_qc1 = v(xdut.ckl_n) - v(xdut.master_tail)
let vbe_master_qc2 = v(xdut.ckl) - v(xdut.master_tail)
let vbe_master_qd1 = v(q_n) - v(xdut.master_ed)
let vbe_master_qd2 = v(q) - v(xdut.master_ed)
let vbe_master_qh1 = v(xdut.m) - v(xdut.master_eh)
let vbe_master_qh2 = v(xdut.m_n) - v(xdut.master_eh)
let vbe_master_qt  = v(vcs) - v(xdut.master_source)
let vbe_ef_qf1     = v(ck) - v(xdut.ckl)
let vbe_ef_qf2     = v(ck_n) - v(xdut.ckl_n)
let vbe_ef_qs1     = v(vcs) - v(xdut.ef_source1)
let vbe_ef_qs2     = v(vcs) - v(xdut.ef_source2)

* ---- each state -------------------------------------------------------------
foreach device slave_qc1 slave_qc2 slave_qd1 slave_qd2 slave_qh1 slave_qh2 slave_qt master_qc1 master_qc2 master_qd1 master_qd2 master_qh1 master_qh2 master_qt ef_qf1 ef_qf2 ef_qs1 ef_qs2
    meas dc vce_{$device}_s00 find vce_$device at=2.5
    meas dc vbe_{$device}_s00 find vbe_$device at=2.5
    meas dc vce_{$device}_s11 find vce_$device at=6.5
    meas dc vbe_{$device}_s11 find vbe_$device at=6.5
    meas dc vce_{$device}_s01 find vce_$device at=10.5
    meas dc vbe_{$device}_s01 find vbe_$device at=10.5
    meas dc vce_{$device}_s10 find vce_$device at=14.5
    meas dc vbe_{$device}_s10 find vbe_$device at=14.5
end

* ---- Q and m in each state, half a swing either way -------------------------
let out = v(q) - v(q_n)
let master = v(xdut.m) - v(xdut.m_n)
meas dc out_s00 find out at=2.5
meas dc out_s11 find out at=6.5
meas dc out_s01 find out at=10.5
meas dc out_s10 find out at=14.5
meas dc master_s00 find master at=2.5
meas dc master_s11 find master at=6.5
meas dc master_s01 find master at=10.5
meas dc master_s10 find master at=14.5
* In s11 the master holds m high against its data, so m stands the bleed's
* drop through Rc under Q; the slave's data transistor sees m, not Q.
meas dc level_m_s11 find v(xdut.m) at=6.5
meas dc level_q_n_s11 find v(q_n) at=6.5
let states_reached = (out_s00 lt -0.2) * (master_s00 gt 0.2) * (out_s11 gt 0.2) * (master_s11 gt 0.2) * (out_s01 gt 0.2) * (master_s01 lt -0.2) * (out_s10 lt -0.2) * (master_s10 lt -0.2)
print states_reached

* V_R of both tails, for the hand check of the tails
meas dc vr_slave_s00 find v(xdut.slave_source) at=2.5
meas dc vr_master_s00 find v(xdut.master_source) at=2.5
.endc
.end
