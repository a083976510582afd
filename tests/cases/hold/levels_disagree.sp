* Block of A asserted and Y high in which B is never de-asserted

* state A=1 B=0 C=0 Y=1
XHOLD1_A a_hold1_a b_hold1_a c_hold1_a y_hold1_a vdd 0 knv_th23_1
VA_HOLD1_A a_hold1_a 0 PWL(0 0 1n 0 1.02n {vdd})
VB_HOLD1_A b_hold1_a 0 PWL(0 0 3n 0 3.02n {vdd})
VC_HOLD1_A c_hold1_a 0 PWL(0 0)
IZ_HOLD1_A 0 xhold1_a.z PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_hold1_a find v(y_hold1_a) at=9.9n
.meas tran z_held_hold1_a find v(xhold1_a.z) at=9.9n
.meas tran y_worst_hold1_a min v(y_hold1_a) from=10n to=20n
.meas tran z_worst_hold1_a max v(xhold1_a.z) from=10n to=20n
.meas tran reached_hold1_a param='y_held_hold1_a > 0.9*vdd && z_held_hold1_a < 0.5*vdd'
.meas tran y_shift_hold1_a param='vdd - y_worst_hold1_a'
.meas tran z_shift_hold1_a param='z_worst_hold1_a'
