* Block of A asserted and Y low with a level in volts

* state A=1 B=0 C=0 Y=0
XHOLD0_A a_hold0_a b_hold0_a c_hold0_a y_hold0_a vdd 0 knv_th23_1
VA_HOLD0_A a_hold0_a 0 PWL(0 0 1n 0 1.02n 1.2)
VB_HOLD0_A b_hold0_a 0 PWL(0 0)
VC_HOLD0_A c_hold0_a 0 PWL(0 0)
IZ_HOLD0_A xhold0_a.z 0 PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_hold0_a find v(y_hold0_a) at=9.9n
.meas tran z_held_hold0_a find v(xhold0_a.z) at=9.9n
.meas tran y_worst_hold0_a max v(y_hold0_a) from=10n to=20n
.meas tran z_worst_hold0_a min v(xhold0_a.z) from=10n to=20n
.meas tran reached_hold0_a param='y_held_hold0_a < 0.1*vdd && z_held_hold0_a > 0.5*vdd'
.meas tran y_shift_hold0_a param='y_worst_hold0_a'
.meas tran z_shift_hold0_a param='vdd - z_worst_hold0_a'
