* Block of TH22N with A asserted and RST asserted after it

* state A=1 B=0 RST=1 Y=0
XTH22N_HOLD0_A a_th22n_hold0_a b_th22n_hold0_a rst_th22n_hold0_a y_th22n_hold0_a vdd 0 knv_th22n_1
VA_TH22N_HOLD0_A a_th22n_hold0_a 0 PWL(0 0 1n 0 1.02n {vdd})
VB_TH22N_HOLD0_A b_th22n_hold0_a 0 PWL(0 0)
VRST_TH22N_HOLD0_A rst_th22n_hold0_a 0 PWL(0 0 3n 0 3.02n {vdd})
IZ_TH22N_HOLD0_A xth22n_hold0_a.z 0 PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th22n_hold0_a find v(y_th22n_hold0_a) at=9.9n
.meas tran z_held_th22n_hold0_a find v(xth22n_hold0_a.z) at=9.9n
.meas tran y_worst_th22n_hold0_a max v(y_th22n_hold0_a) from=10n to=20n
.meas tran z_worst_th22n_hold0_a min v(xth22n_hold0_a.z) from=10n to=20n
.meas tran reached_th22n_hold0_a param='y_held_th22n_hold0_a < 0.1*vdd && z_held_th22n_hold0_a > 0.5*vdd'
.meas tran y_shift_th22n_hold0_a param='y_worst_th22n_hold0_a'
.meas tran z_shift_th22n_hold0_a param='vdd - z_worst_th22n_hold0_a'
