rppd Rcs and Rc and npn13G2 current gain at one corner, a test input
* ============================================================================
*  kit.sp    Rcs, Rc and beta from the kit's models alone
* ============================================================================

@MODELS@
.temp @TEMP@

* Rcs and Rc of every drive-1 cell, at V_R and at the swing
vrcs  rcs   0  0.25
vrc   rc    0  0.4
xrcs  rcs   0  0  rppd w=1.0u l=1.34u
xrc   rc    0  0  rppd w=1.0u l=2.36u

* Rcs of the followers, w 0.5
vrf   rf    0  0.25
xrf   rf    0  0  rppd w=0.5u l=1.34u

* an Nx = 1 npn13G2 near 0.7 mA, Vce about 1.35 V
vqc   qc    0  1.6
vqb   qb    0  1.1
rqe   qe    0  417
xq    qc qb qe 0  npn13G2 Nx=1 le=0.90u we=0.07u

.control
set num_threads=1
op
let rcs_ohm = 0.25 / -i(vrcs)
let rc_ohm = 0.4 / -i(vrc)
let follower_rcs_ohm = 0.25 / -i(vrf)
let beta = i(vqc) / i(vqb)
print rcs_ohm rc_ohm follower_rcs_ohm beta
.endc
.end
