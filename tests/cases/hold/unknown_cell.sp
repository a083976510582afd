* Block with A asserted and Y low on an instance of knv_th99_1, which the model does not have

* state A=1 B=0 Y=0
XTH22_HOLD0_A a_th22_hold0_a b_th22_hold0_a y_th22_hold0_a vdd 0 knv_th99_1
VA_TH22_HOLD0_A a_th22_hold0_a 0 PWL(0 0 1n 0 1.02n {vdd})
VB_TH22_HOLD0_A b_th22_hold0_a 0 PWL(0 0)
IZ_TH22_HOLD0_A xth22_hold0_a.z 0 PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th22_hold0_a find v(y_th22_hold0_a) at=9.9n
.meas tran z_held_th22_hold0_a find v(xth22_hold0_a.z) at=9.9n
.meas tran y_worst_th22_hold0_a max v(y_th22_hold0_a) from=10n to=20n
.meas tran z_worst_th22_hold0_a min v(xth22_hold0_a.z) from=10n to=20n
.meas tran reached_th22_hold0_a param='y_held_th22_hold0_a < 0.1*vdd && z_held_th22_hold0_a > 0.5*vdd'
.meas tran y_shift_th22_hold0_a param='y_worst_th22_hold0_a'
.meas tran z_shift_th22_hold0_a param='vdd - z_worst_th22_hold0_a'
