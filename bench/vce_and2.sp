ecl_and2_1 Vce and Vbe of every HBT, powered, four input states
* ============================================================================
*  vce_and2.sp    Vce bench of ecl_and2_1, powered
* ============================================================================

* The gate holds no state, but the inputs are still walked by one DC sweep
* of vwalk, as in vce_latch.sp, so that one run reads all four states. State
* sXY is A = X, B = Y.
*
*   walk   0    2    4    6
*   A      1    0    0    1
*   B      1    1    0    0
*   read   s11  s01  s00  s10
*
* Device currents cannot be read on the extracted netlist, so vce.tcl takes
* an HBT as on when its Vbe is above 0.6 V, as in vce_latch.sp. The upper
* pair and the dummy qz carry only the bleed while the lower device under
* them is off, and -feed counts them off there.

.param vs = 0.4

* supplies
vcc vcc 0 {vdd}
vee vee 0 0

* row bias, PD tied to VEE
xbias vee vcc vee vcs vref ecl_bias_1

* inputs at L0, each flat over [2k, 2k+1] and ramped over the next unit
vwalk walk 0 0
ba    a    0 v = vdd - vs * pwl(v(walk), 0,0, 1,0, 2,1, 3,1, 4,1, 5,1, 6,0, 7,0)
ban   a_n  0 v = vdd - vs * pwl(v(walk), 0,1, 1,1, 2,0, 3,0, 4,0, 5,0, 6,1, 7,1)
bb    b    0 v = vdd - vs * pwl(v(walk), 0,0, 1,0, 2,0, 3,0, 4,1, 5,1, 6,1, 7,1)
bbn   b_n  0 v = vdd - vs * pwl(v(walk), 0,1, 1,1, 2,1, 3,1, 4,0, 5,0, 6,0, 7,0)

xdut b b_n a a_n y y_n vcc vee vcs vref ecl_and2_1

* Replica of the bleed chain (gate_rba, gate_rbb, gate_rbc) between sources
* that copy ea and ez, so its meter reads the bleed without loading the cell.
bblea   blea   0      v = v(xdut.ea)
vmblea  blea   blea_r 0
xrepba  blea_r blee_a vee rppd w=0.5u l=12u
xrepbb  blee_a blee_b vee rppd w=0.5u l=12u
xrepbc  blee_b blez   vee rppd w=0.5u l=13u
bblez   blez   0      v = v(xdut.ez)

.control
set num_threads=1
dc vwalk 0 7 0.05

* ---- Vce and Vbe of every HBT ------------------------------------------------
let vce_gate_qc1 = v(xdut.ea) - v(xdut.gate_tail)
let vce_gate_qc2 = v(xdut.ez) - v(xdut.gate_tail)
let vce_gate_qt  = v(xdut.gate_tail) - v(xdut.gate_source)
let vce_qa1      = v(y_n) - v(xdut.ea)
let vce_qa2      = v(y) - v(xdut.ea)
let vce_qz       = v(y) - v(xdut.ez)
let vce_ef_qf1   = v(vcc) - v(xdut.bl)
let vce_ef_qf2   = v(vcc) - v(xdut.bl_n)
let vce_ef_qs1   = v(xdut.ef_sink1) - v(xdut.ef_source1)
let vce_ef_qs2   = v(xdut.ef_sink2) - v(xdut.ef_source2)

let vbe_gate_qc1 = v(xdut.bl) - v(xdut.gate_tail)
let vbe_gate_qc2 = v(xdut.bl_n) - v(xdut.gate_tail)
let vbe_gate_qt  = v(vcs) - v(xdut.gate_source)
let vbe_qa1      = v(a) - v(xdut.ea)
let vbe_qa2      = v(a_n) - v(xdut.ea)
let vbe_qz       = v(vcc) - v(xdut.ez)
let vbe_ef_qf1   = v(b) - v(xdut.bl)
let vbe_ef_qf2   = v(b_n) - v(xdut.bl_n)
let vbe_ef_qs1   = v(vcs) - v(xdut.ef_source1)
let vbe_ef_qs2   = v(vcs) - v(xdut.ef_source2)

* ---- each state -----------------------------------------------------------------
foreach device gate_qc1 gate_qc2 gate_qt qa1 qa2 qz ef_qf1 ef_qf2 ef_qs1 ef_qs2
    meas dc vce_{$device}_s11 find vce_$device at=0.5
    meas dc vbe_{$device}_s11 find vbe_$device at=0.5
    meas dc vce_{$device}_s01 find vce_$device at=2.5
    meas dc vbe_{$device}_s01 find vbe_$device at=2.5
    meas dc vce_{$device}_s00 find vce_$device at=4.5
    meas dc vbe_{$device}_s00 find vbe_$device at=4.5
    meas dc vce_{$device}_s10 find vce_$device at=6.5
    meas dc vbe_{$device}_s10 find vbe_$device at=6.5
end

* ---- output in each state, half a swing either way ---------------------------------
let out = v(y) - v(y_n)
meas dc out_s11 find out at=0.5
meas dc out_s01 find out at=2.5
meas dc out_s00 find out at=4.5
meas dc out_s10 find out at=6.5
let states_reached = (out_s11 gt 0.2) * (out_s01 lt -0.2) * (out_s00 lt -0.2) * (out_s10 lt -0.2)
print states_reached

* ---- bleed current and output levels, for the hand checks ---------------------------
let bleed = 1e6 * i(vmblea)
meas dc bleed_ua_s11 find bleed at=0.5
meas dc bleed_ua_s01 find bleed at=2.5
meas dc bleed_ua_s00 find bleed at=4.5
meas dc bleed_ua_s10 find bleed at=6.5
meas dc level_y_s00 find v(y) at=4.5
meas dc level_y_s10 find v(y) at=6.5

* V_R, for the hand check of the tail
meas dc vr_gate_s00 find v(xdut.gate_source) at=4.5
.endc
.end
