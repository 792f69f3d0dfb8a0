ecl_buf_1 Vce and Ic of every HBT, powered, both input states
* ============================================================================
*  vce_buf.sp    Vce bench of ecl_buf_1, powered
* ============================================================================

.param vs = 0.4

* supplies
vcc vcc 0 {vdd}
vee vee 0 0

* row bias, PD tied to VEE
xbias vee vcc vee vcs vref ecl_bias_1

* inputs at L0
va    a   0 {vdd}
van   a_n 0 {vdd - vs}

xdut a a_n y y_n vcc vee vcs vref ecl_buf_1

.control
* state 1: A high
op
let vce_q1_s1 = v(y_n) - v(xdut.tail)
let vce_q2_s1 = v(y) - v(xdut.tail)
let vce_q3_s1 = v(xdut.sink) - v(xdut.source)
let ic_q1_s1 = @q.xdut.xq1.qnpn13g2[ic]
let ic_q2_s1 = @q.xdut.xq2.qnpn13g2[ic]
let ic_q3_s1 = @q.xdut.xq3.qnpn13g2[ic]
let vbe_q1_s1 = v(a) - v(xdut.tail)
let vbe_q2_s1 = v(a_n) - v(xdut.tail)
let vbe_q3_s1 = v(vcs) - v(xdut.source)
let vr_rser_s1 = v(xdut.tail) - v(xdut.sink)
let vr_rcs_s1 = v(xdut.source)
print vce_q1_s1 vce_q2_s1 vce_q3_s1 ic_q1_s1 ic_q2_s1 ic_q3_s1
print vbe_q1_s1 vbe_q2_s1 vbe_q3_s1 vr_rser_s1 vr_rcs_s1

* state 0: A low, Vs = 0.4 V
let high = v(vcc)
let low = v(vcc) - 0.4
alter va dc = $&low
alter van dc = $&high
op
let vce_q1_s0 = v(y_n) - v(xdut.tail)
let vce_q2_s0 = v(y) - v(xdut.tail)
let vce_q3_s0 = v(xdut.sink) - v(xdut.source)
let ic_q1_s0 = @q.xdut.xq1.qnpn13g2[ic]
let ic_q2_s0 = @q.xdut.xq2.qnpn13g2[ic]
let ic_q3_s0 = @q.xdut.xq3.qnpn13g2[ic]
let vbe_q1_s0 = v(a) - v(xdut.tail)
let vbe_q2_s0 = v(a_n) - v(xdut.tail)
let vbe_q3_s0 = v(vcs) - v(xdut.source)
print vce_q1_s0 vce_q2_s0 vce_q3_s0 ic_q1_s0 ic_q2_s0 ic_q3_s0
print vbe_q1_s0 vbe_q2_s0 vbe_q3_s0
.endc
.end
