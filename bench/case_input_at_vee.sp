ecl_buf_1 with A_N tied to VEE as a constant, reverse Vbe of q2
* ============================================================================
*  case_input_at_vee.sp    misuse case: a signal input tied to VEE
* ============================================================================

* supplies
vcc vcc 0 {vdd}
vee vee 0 0

* bias stand-in: replica tail source held at V_R = 250 mV
xqb   vcc vcs bias_e vee npn13G2 Nx=2 le=0.90u we=0.07u
xrb   bias_e vee vee rppd w=1.0u l=1.34u
evcs  vcs 0 vol='max(0, min(v(vcc), 1.0 + 1000 * (0.25 - v(bias_e))))'
vref  vref 0 {vdd - 0.2}

* A high at L0, A_N held at VEE
va    a   0 {vdd}
xdut a vee y y_n vcc vee vcs vref ecl_buf_1

.control
op
let reverse_vbe = v(xdut.tail) - v(vee)
let swing = v(y) - v(y_n)
print reverse_vbe swing
.endc
.end
