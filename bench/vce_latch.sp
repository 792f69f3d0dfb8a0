ecl_latch_1 Vce and Vbe of every HBT, powered, transparent and holding
* ============================================================================
*  vce_latch.sp    Vce bench of ecl_latch_1, powered
* ============================================================================

* A fresh op puts a holding latch at its metastable point, so the inputs are
* walked by one DC sweep of vwalk, each point starting from the last. CK only
* moves while D equals Q, so no step ever flips the latch against its hold
* pair. States read: sd1 and sd0 transparent with D high and low, sh1 and sh0
* holding Q high and low with D set the other way.
*
*   walk   0    2    4    6    8    10   12   14   16   18
*   D      1    0    1    1    0    1    1    0    0    1
*   CK     1    1    1    0    0    0    1    1    0    0
*   read   sd1  sd0            sh1                      sh0
*
* Device currents cannot be read on the extracted netlist, so vce.tcl takes
* an HBT as on when its Vbe is above 0.6 V. Every on HBT here carries 0.3 mA
* or more (Vbe 0.73 V or more at 125 C), and every off one sits a swing below
* its partner or has no emitter current (Vbe 0.5 V or less at 0 C). Near
* 0.6 V an npn13G2 carries under 10 % of 0.3 mA at every corner.

.param vs = 0.4

* supplies
vcc vcc 0 {vdd}
vee vee 0 0

* row bias, PD tied to VEE
xbias vee vcc vee vcs vref ecl_bias_1

* inputs at L0, each flat over [2k, 2k+1] and ramped over the next unit
vwalk walk 0 0
bd    d    0 v = vdd - vs * pwl(v(walk), 0,0, 1,0, 2,1, 3,1, 4,0, 5,0, 6,0, 7,0, 8,1, 9,1,
+                                         10,0, 11,0, 12,0, 13,0, 14,1, 15,1, 16,1, 17,1, 18,0, 19,0)
bdn   d_n  0 v = vdd - vs * pwl(v(walk), 0,1, 1,1, 2,0, 3,0, 4,1, 5,1, 6,1, 7,1, 8,0, 9,0,
+                                         10,1, 11,1, 12,1, 13,1, 14,0, 15,0, 16,0, 17,0, 18,1, 19,1)
bck   ck   0 v = vdd - vs * pwl(v(walk), 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,1, 7,1, 8,1, 9,1,
+                                         10,1, 11,1, 12,0, 13,0, 14,0, 15,0, 16,1, 17,1, 18,1, 19,1)
bckn  ck_n 0 v = vdd - vs * pwl(v(walk), 0,1, 1,1, 2,1, 3,1, 4,1, 5,1, 6,0, 7,0, 8,0, 9,0,
+                                         10,0, 11,0, 12,1, 13,1, 14,1, 15,1, 16,0, 17,0, 18,0, 19,0)

xdut d d_n ck ck_n q q_n vcc vee vcs vref ecl_latch_1

* Replica of the bleed chain (core_rba, core_rbb, core_rbc) between sources
* that copy the two emitter buses, so its meter reads the bleed current
* without loading the cell.
bbled   bled   0      v = v(xdut.core_ed)
vmbled  bled   bled_r 0
xrepba  bled_r bled_a vee rppd w=0.5u l=12u
xrepbb  bled_a bled_b vee rppd w=0.5u l=12u
xrepbc  bled_b bleh   vee rppd w=0.5u l=13u
bbleh   bleh   0      v = v(xdut.core_eh)

.control
set num_threads=1
dc vwalk 0 19 0.05

* ---- Vce and Vbe of every HBT ------------------------------------------------
let vce_core_qc1 = v(xdut.core_ed) - v(xdut.core_tail)
let vce_core_qc2 = v(xdut.core_eh) - v(xdut.core_tail)
let vce_core_qd1 = v(q_n) - v(xdut.core_ed)
let vce_core_qd2 = v(q) - v(xdut.core_ed)
let vce_core_qh1 = v(q_n) - v(xdut.core_eh)
let vce_core_qh2 = v(q) - v(xdut.core_eh)
let vce_core_qt  = v(xdut.core_tail) - v(xdut.core_source)
let vce_ef_qf1      = v(vcc) - v(xdut.ckl)
let vce_ef_qf2      = v(vcc) - v(xdut.ckl_n)
let vce_ef_qs1      = v(xdut.ef_sink1) - v(xdut.ef_source1)
let vce_ef_qs2      = v(xdut.ef_sink2) - v(xdut.ef_source2)

let vbe_core_qc1 = v(xdut.ckl) - v(xdut.core_tail)
let vbe_core_qc2 = v(xdut.ckl_n) - v(xdut.core_tail)
let vbe_core_qd1 = v(d) - v(xdut.core_ed)
let vbe_core_qd2 = v(d_n) - v(xdut.core_ed)
let vbe_core_qh1 = v(q) - v(xdut.core_eh)
let vbe_core_qh2 = v(q_n) - v(xdut.core_eh)
let vbe_core_qt  = v(vcs) - v(xdut.core_source)
let vbe_ef_qf1      = v(ck) - v(xdut.ckl)
let vbe_ef_qf2      = v(ck_n) - v(xdut.ckl_n)
let vbe_ef_qs1      = v(vcs) - v(xdut.ef_source1)
let vbe_ef_qs2      = v(vcs) - v(xdut.ef_source2)

* ---- each state -----------------------------------------------------------------
foreach device core_qc1 core_qc2 core_qd1 core_qd2 core_qh1 core_qh2 core_qt ef_qf1 ef_qf2 ef_qs1 ef_qs2
    meas dc vce_{$device}_sd1 find vce_$device at=0.5
    meas dc vbe_{$device}_sd1 find vbe_$device at=0.5
    meas dc vce_{$device}_sd0 find vce_$device at=2.5
    meas dc vbe_{$device}_sd0 find vbe_$device at=2.5
    meas dc vce_{$device}_sh1 find vce_$device at=8.5
    meas dc vbe_{$device}_sh1 find vbe_$device at=8.5
    meas dc vce_{$device}_sh0 find vce_$device at=18.5
    meas dc vbe_{$device}_sh0 find vbe_$device at=18.5
end

* ---- output in each state, half a swing either way ---------------------------------
let out = v(q) - v(q_n)
meas dc out_sd1 find out at=0.5
meas dc out_sd0 find out at=2.5
meas dc out_sh1 find out at=8.5
meas dc out_sh0 find out at=18.5
let states_reached = (out_sd1 gt 0.2) * (out_sd0 lt -0.2) * (out_sh1 gt 0.2) * (out_sh0 lt -0.2)
print states_reached

* ---- bleed current and output levels in each state, for section 10 ---------------
let bleed = 1e6 * i(vmbled)
meas dc bleed_ua_sd1 find bleed at=0.5
meas dc bleed_ua_sd0 find bleed at=2.5
meas dc bleed_ua_sh1 find bleed at=8.5
meas dc bleed_ua_sh0 find bleed at=18.5
meas dc level_q_sh1 find v(q) at=8.5
meas dc level_q_n_sh1 find v(q_n) at=8.5
meas dc level_q_sd1 find v(q) at=0.5
meas dc level_q_n_sd1 find v(q_n) at=0.5

* V_R, for the hand check of the tail
meas dc vr_core_sh1 find v(xdut.core_source) at=8.5
.endc
.end
