ecl_buf_1, ecl_latch_1, ecl_div2_1 and ecl_and2_1 swing and tail current, powered
* ============================================================================
*  swing_tail.sp    swing and tail current of the gated cells
* ============================================================================

* The tail current is the current through Rcs. Device currents are not read,
* because the extracted netlist renumbers its devices, so each Rcs has a
* replica rppd of the same w and l that a B source holds at the cell's V_R.
* The replica's meter gives the tail current, on the schematic and on the
* extracted netlist alike.
*
* The follower current is read on a replica of the follower's Rser, held at
* the voltages of both its ends. A replica of Rcs held at V_R would read V_R
* over the drawn Rcs and miss a wrong Rcs, because the source keeps V_R near
* VCS less one Vbe whatever the resistor.
*
* The inputs walk as in vce_latch.sp, one DC sweep, because a fresh op puts a
* holding latch at its metastable point. A of the buffer follows D.
*
*   walk   0    2    4    6    8    10   12   14   16   18
*   D      1    0    1    1    0    1    1    0    0    1
*   CK     1    1    1    0    0    0    1    1    0    0
*   read   sd1  sd0            sh1                      sh0
*
* The divider walks its clock on a second sweep, of vwalk2, with the steering
* of vce_div2.sp at each crossing, and is read in s00, s11, s01 and s10 (CK,
* Q). Each crossing flips one of its latches against its hold pair, which the
* DC solver can take only by gmin stepping, and gmin stepping would settle a
* holding ecl_latch_1 at its balance point. The divider therefore stands at
* walk2 = 0 through the first sweep, held by its steering, and the latch is
* open with D high through the second.
*
* A of the AND gate follows D and B follows CK, so the first sweep's reads
* give its states s11, s01, s00 and s10 (A, B) in that order. The bleed of its
* lower core lands on the high output while A is high (s11, s10) and takes
* 2 I_B Rc off the swing there, as in a latch that holds against its data.

.param vs = 0.4

* supplies, each cell on its own meter
vcc   vcc      0      {vdd}
vee   vee      0      0
vmu   vcc      vcc_u  0
vml   vcc      vcc_l  0
vmd   vcc      vcc_d  0
vma   vcc      vcc_a  0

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

xbuf  d d_n y y_n vcc_u vee vcs vref ecl_buf_1
xdut  d d_n ck ck_n q q_n vcc_l vee vcs vref ecl_latch_1
xand  ck ck_n d d_n ya ya_n vcc_a vee vcs vref ecl_and2_1

* the divider's clock and steering, as in vce_div2.sp
.param isteer = 100u
vwalk2 walk2 0 0
bck2  ck2    0        v = vdd - vs + vs * pwl(v(walk2), 0,0, 4,0, 5,1, 8,1, 9,0, 12,0, 13,1, 15,1)
bck2n ck2_n  0        v = vdd - vs * pwl(v(walk2), 0,0, 4,0, 5,1, 8,1, 9,0, 12,0, 13,1, 15,1)
bsq   q2     q2_n     i = isteer * pwl(v(walk2), 0,1, 1,1, 2,0, 7,0, 8,-1, 9,-1, 10,0, 15,0)
bsm   xdiv.m xdiv.m_n i = isteer * pwl(v(walk2), 0,0, 3,0, 4,-1, 5,-1, 6,0, 11,0, 12,1, 13,1, 14,0, 15,0)
xdiv  ck2 ck2_n q2 q2_n vcc_d vee vcs vref ecl_div2_1

* replicas of Rcs (xrcs of ecl_buf_1, xcore_rcs of ecl_latch_1)
breb  reb      0      v = v(xbuf.source) - v(vee)
vmrb  reb      reb_r  0
xrepb reb_r    vee    vee    rppd w=1.0u l=1.34u
brel  rel      0      v = v(xdut.core_source) - v(vee)
vmrl  rel      rel_r  0
xrepl rel_r    vee    vee    rppd w=1.0u l=1.34u

* replicas of the divider's two Rcs (xslave_rcs and xmaster_rcs)
bres  res      0      v = v(xdiv.slave_source) - v(vee)
vmrs  res      res_r  0
xreps res_r    vee    vee    rppd w=1.0u l=1.34u
brem  rem      0      v = v(xdiv.master_source) - v(vee)
vmrm  rem      rem_r  0
xrepm rem_r    vee    vee    rppd w=1.0u l=1.34u

* replica of the AND gate's Rcs (xgate_rcs)
brea  rea      0      v = v(xand.gate_source) - v(vee)
vmra  rea      rea_r  0
xrepa rea_r    vee    vee    rppd w=1.0u l=1.34u

* replicas of Rser of the latch's followers (xef_rser1 and xef_rser2)
bfl1  fl1      0      v = v(xdut.ckl)
vmfl1 fl1      fl1_r  0
xrfl1 fl1_r    fl1_s  vee    rppd w=0.5u l=2.20u
bsl1  fl1_s    0      v = v(xdut.ef_sink1)
bfl2  fl2      0      v = v(xdut.ckl_n)
vmfl2 fl2      fl2_r  0
xrfl2 fl2_r    fl2_s  vee    rppd w=0.5u l=2.20u
bsl2  fl2_s    0      v = v(xdut.ef_sink2)

* replicas of Rser of the divider's followers
bfd1  fd1      0      v = v(xdiv.ckl)
vmfd1 fd1      fd1_r  0
xrfd1 fd1_r    fd1_s  vee    rppd w=0.5u l=2.20u
bsd1  fd1_s    0      v = v(xdiv.ef_sink1)
bfd2  fd2      0      v = v(xdiv.ckl_n)
vmfd2 fd2      fd2_r  0
xrfd2 fd2_r    fd2_s  vee    rppd w=0.5u l=2.20u
bsd2  fd2_s    0      v = v(xdiv.ef_sink2)

* replicas of Rser of the AND gate's B followers
bfa1  fa1      0      v = v(xand.bl)
vmfa1 fa1      fa1_r  0
xrfa1 fa1_r    fa1_s  vee    rppd w=0.5u l=2.20u
bsa1  fa1_s    0      v = v(xand.ef_sink1)
bfa2  fa2      0      v = v(xand.bl_n)
vmfa2 fa2      fa2_r  0
xrfa2 fa2_r    fa2_s  vee    rppd w=0.5u l=2.20u
bsa2  fa2_s    0      v = v(xand.ef_sink2)

.control
set num_threads=1
dc vwalk 0 19 0.05

* Points 10, 50, 170 and 370 of the sweep are walk = 0.5, 2.5, 8.5 and 18.5,
* the middle of the flat stretches of sd1, sd0, sh1 and sh0.

* ---- swing, the high output less the low one -----------------------------------
let buf_out = 1000 * (v(y) - v(y_n))
let latch_out = 1000 * (v(q) - v(q_n))
let buf_swing_mv = buf_out[10]
print buf_swing_mv
let buf_swing_mv = -buf_out[50]
print buf_swing_mv
let latch_swing_mv = latch_out[10]
print latch_swing_mv
let latch_swing_mv = -latch_out[50]
print latch_swing_mv
let latch_swing_mv = latch_out[170]
print latch_swing_mv
let latch_swing_mv = -latch_out[370]
print latch_swing_mv

* ---- tail current, V_R and supply current, sd1 -------------------------------------
let buf_replica = 1000 * i(vmrb)
let latch_replica = 1000 * i(vmrl)
let buf_rcs = 1000 * (v(xbuf.source) - v(vee))
let latch_rcs = 1000 * (v(xdut.core_source) - v(vee))
let buf_meter = 1000 * i(vmu)
let latch_meter = 1000 * i(vml)
let walk = v(walk)
let buf_tail_ma = buf_replica[10]
let latch_tail_ma = latch_replica[10]
let buf_vr_mv = buf_rcs[10]
let latch_vr_mv = latch_rcs[10]
let buf_supply_ma = buf_meter[10]
let latch_supply_ma = latch_meter[10]
let walk_sd1 = walk[10]
let walk_sh0 = walk[370]
print buf_tail_ma latch_tail_ma buf_vr_mv latch_vr_mv buf_supply_ma latch_supply_ma
print walk_sd1 walk_sh0

* ---- follower currents, sd1 and sh1 ----------------------------------------------
* Each follower is read with CK high and low, under one name. The drop across
* the first follower's Rcs is VCS less its source's Vbe.
let latch_follower1 = 1000 * i(vmfl1)
let latch_follower2 = 1000 * i(vmfl2)
let latch_follower_rcs = 1000 * (v(xdut.ef_source1) - v(vee))
let vcs_level = 1000 * (v(vcs) - v(vee))
let latch_follower_ma = latch_follower1[10]
print latch_follower_ma
let latch_follower_ma = latch_follower2[10]
print latch_follower_ma
let latch_follower_ma = latch_follower1[170]
print latch_follower_ma
let latch_follower_ma = latch_follower2[170]
print latch_follower_ma
let latch_follower1_ma = latch_follower1[10]
let latch_follower1_vr_mv = latch_follower_rcs[10]
let vcs_mv = vcs_level[10]
print latch_follower1_ma latch_follower1_vr_mv vcs_mv

* ---- AND gate, s11, s01, s00 and s10 -----------------------------------------------
let and2_out = 1000 * (v(ya) - v(ya_n))
let and2_swing_mv = and2_out[10]
print and2_swing_mv
let and2_swing_mv = -and2_out[50]
print and2_swing_mv
let and2_swing_mv = -and2_out[170]
print and2_swing_mv
let and2_swing_mv = -and2_out[370]
print and2_swing_mv

let and2_replica = 1000 * i(vmra)
let and2_rcs = 1000 * (v(xand.gate_source) - v(vee))
let and2_meter = 1000 * i(vma)
let and2_tail_ma = and2_replica[10]
let and2_vr_mv = and2_rcs[10]
let and2_supply_ma = and2_meter[10]
print and2_tail_ma and2_vr_mv and2_supply_ma

* Each B follower is read with B high (s11) and low (s00), under one name.
let and2_follower1 = 1000 * i(vmfa1)
let and2_follower2 = 1000 * i(vmfa2)
let and2_follower_rcs = 1000 * (v(xand.ef_source1) - v(vee))
let and2_follower_ma = and2_follower1[10]
print and2_follower_ma
let and2_follower_ma = and2_follower2[10]
print and2_follower_ma
let and2_follower_ma = and2_follower1[170]
print and2_follower_ma
let and2_follower_ma = and2_follower2[170]
print and2_follower_ma
let and2_follower1_ma = and2_follower1[10]
let and2_follower1_vr_mv = and2_follower_rcs[10]
print and2_follower1_ma and2_follower1_vr_mv

* ---- divider ---------------------------------------------------------------------
* Points 50, 130, 210 and 290 of the second sweep are walk2 = 2.5, 6.5, 10.5
* and 14.5, the middle of the flat stretches of s00, s11, s01 and s10.
dc vwalk2 0 15 0.05

let div2_out = 1000 * (v(q2) - v(q2_n))
let div2_swing_mv = -div2_out[50]
print div2_swing_mv
let div2_swing_mv = div2_out[130]
print div2_swing_mv
let div2_swing_mv = div2_out[210]
print div2_swing_mv
let div2_swing_mv = -div2_out[290]
print div2_swing_mv

* Each tail is printed under one name, so that one row holds both.
let div2_slave_replica = 1000 * i(vmrs)
let div2_master_replica = 1000 * i(vmrm)
let div2_slave_rcs = 1000 * (v(xdiv.slave_source) - v(vee))
let div2_master_rcs = 1000 * (v(xdiv.master_source) - v(vee))
let div2_meter = 1000 * i(vmd)
let div2_tail_ma = div2_slave_replica[50]
print div2_tail_ma
let div2_tail_ma = div2_master_replica[50]
print div2_tail_ma
let div2_slave_tail_ma = div2_slave_replica[50]
let div2_master_tail_ma = div2_master_replica[50]
let div2_slave_vr_mv = div2_slave_rcs[50]
let div2_master_vr_mv = div2_master_rcs[50]
let div2_supply_ma = div2_meter[50]
let walk2 = v(walk2)
let walk_s00 = walk2[50]
let walk_s10 = walk2[290]
print div2_slave_tail_ma div2_master_tail_ma div2_slave_vr_mv div2_master_vr_mv div2_supply_ma
print walk_s00 walk_s10

* ---- divider's follower currents, s00 and s11 ------------------------------------
let div2_follower1 = 1000 * i(vmfd1)
let div2_follower2 = 1000 * i(vmfd2)
let div2_follower_rcs = 1000 * (v(xdiv.ef_source1) - v(vee))
let div2_follower_ma = div2_follower1[50]
print div2_follower_ma
let div2_follower_ma = div2_follower2[50]
print div2_follower_ma
let div2_follower_ma = div2_follower1[130]
print div2_follower_ma
let div2_follower_ma = div2_follower2[130]
print div2_follower_ma
let div2_follower1_ma = div2_follower1[50]
let div2_follower1_vr_mv = div2_follower_rcs[50]
print div2_follower1_ma div2_follower1_vr_mv
.endc
.end
