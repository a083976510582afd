* Block of TH22N with A asserted and Y high whose state line leaves out RST

* state A=1 B=0 Y=1
XTH22N_HOLD1_A a_th22n_hold1_a b_th22n_hold1_a rst_th22n_hold1_a y_th22n_hold1_a vdd 0 knv_th22n_1
VA_TH22N_HOLD1_A a_th22n_hold1_a 0 PWL(0 0 1n 0 1.02n {vdd})
VB_TH22N_HOLD1_A b_th22n_hold1_a 0 PWL(0 0 3n 0 3.02n {vdd} 5n {vdd} 5.02n 0)
VRST_TH22N_HOLD1_A rst_th22n_hold1_a 0 PWL(0 0)
IZ_TH22N_HOLD1_A 0 xth22n_hold1_a.z PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th22n_hold1_a find v(y_th22n_hold1_a) at=9.9n
.meas tran z_held_th22n_hold1_a find v(xth22n_hold1_a.z) at=9.9n
.meas tran y_worst_th22n_hold1_a min v(y_th22n_hold1_a) from=10n to=20n
.meas tran z_worst_th22n_hold1_a max v(xth22n_hold1_a.z) from=10n to=20n
.meas tran reached_th22n_hold1_a param='y_held_th22n_hold1_a > 0.9*vdd && z_held_th22n_hold1_a < 0.5*vdd'
.meas tran y_shift_th22n_hold1_a param='vdd - y_worst_th22n_hold1_a'
.meas tran z_shift_th22n_hold1_a param='z_worst_th22n_hold1_a'
