* Block of TH34W2 with Y high in which A, of weight 2, is the only input ever asserted

* state A=1 B=0 C=0 D=0 Y=1
XTH34W2_HOLD1_A a_th34w2_hold1_a b_th34w2_hold1_a c_th34w2_hold1_a d_th34w2_hold1_a y_th34w2_hold1_a vdd 0 knv_th34w2_1
VA_TH34W2_HOLD1_A a_th34w2_hold1_a 0 PWL(0 0 1n 0 1.02n {vdd})
VB_TH34W2_HOLD1_A b_th34w2_hold1_a 0 PWL(0 0)
VC_TH34W2_HOLD1_A c_th34w2_hold1_a 0 PWL(0 0)
VD_TH34W2_HOLD1_A d_th34w2_hold1_a 0 PWL(0 0)
IZ_TH34W2_HOLD1_A 0 xth34w2_hold1_a.z PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th34w2_hold1_a find v(y_th34w2_hold1_a) at=9.9n
.meas tran z_held_th34w2_hold1_a find v(xth34w2_hold1_a.z) at=9.9n
.meas tran y_worst_th34w2_hold1_a min v(y_th34w2_hold1_a) from=10n to=20n
.meas tran z_worst_th34w2_hold1_a max v(xth34w2_hold1_a.z) from=10n to=20n
.meas tran reached_th34w2_hold1_a param='y_held_th34w2_hold1_a > 0.9*vdd && z_held_th34w2_hold1_a < 0.5*vdd'
.meas tran y_shift_th34w2_hold1_a param='vdd - y_worst_th34w2_hold1_a'
.meas tran z_shift_th34w2_hold1_a param='z_worst_th34w2_hold1_a'
