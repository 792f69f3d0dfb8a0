ecl_buf_1 with A_N tied to VEE as a constant, reverse Vbe of q2
* ============================================================================
*  case_input_at_vee.sp    misuse case: a signal input tied to VEE
* ============================================================================

* supplies
vcc vcc 0 {vdd}
vee vee 0 0

* row bias, PD tied to VEE
xbias vee vcc vee vcs vref ecl_bias_1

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
