# past_limits.tcl    test input: log edits just past each bias row's bound
#
# figure            line of the log    value
set edits {
    vr_error_pct     vr_v              0.25775
    vr_error_pct     vr_v              0.24225
    vref_error_mv    vref_v            2.301060
    vref_error_mv    vref_v            2.290860
    standby_bias_ua  {standby b}       1.01e-6
    standby_buf_na   {standby u}       50.5e-9
    standby_latch_na {standby l}       50.5e-9
    standby_div2_na  {standby d}       50.5e-9
    standby_and2_na  {standby a}       50.5e-9
    clamp_kohm       clamp_v           0.101
}
