* Hold bench of knv_th23_1 alone
.options num_threads=1
.param idis=5u

* Each state has its own instance. Its inputs change one at a time from all
* low, at 1, 3 and 5 ns, and the disturbance runs from 10 to 15 ns. A state
* counts as tried when, at 9.9 ns, Y is within 10% of its rail and Z is on the
* other side of VDD/2. Z is checked so that a probe that misses the cell's node
* leaves the states with Z high untried. A state flips when Y leaves 10% of its rail between 10
* and 20 ns. Y has no load, because a load would slow its droop and keep the
* hold transistor on for longer.
VDD vdd 0 {vdd}

* state A=0 B=0 C=1 Y=0
XHOLD0_C a_hold0_c b_hold0_c c_hold0_c y_hold0_c vdd 0 knv_th23_1
VA_HOLD0_C a_hold0_c 0 PWL(0 0)
VB_HOLD0_C b_hold0_c 0 PWL(0 0)
VC_HOLD0_C c_hold0_c 0 PWL(0 0 1n 0 1.02n {vdd})
IZ_HOLD0_C xhold0_c.z 0 PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_hold0_c find v(y_hold0_c) at=9.9n
.meas tran z_held_hold0_c find v(xhold0_c.z) at=9.9n
.meas tran y_worst_hold0_c max v(y_hold0_c) from=10n to=20n
.meas tran z_worst_hold0_c min v(xhold0_c.z) from=10n to=20n
.meas tran reached_hold0_c param='y_held_hold0_c < 0.1*vdd && z_held_hold0_c > 0.5*vdd'
.meas tran y_shift_hold0_c param='y_worst_hold0_c'
.meas tran z_shift_hold0_c param='vdd - z_worst_hold0_c'

* state A=0 B=0 C=1 Y=1
XHOLD1_C a_hold1_c b_hold1_c c_hold1_c y_hold1_c vdd 0 knv_th23_1
VA_HOLD1_C a_hold1_c 0 PWL(0 0 1n 0 1.02n {vdd} 5n {vdd} 5.02n 0)
VB_HOLD1_C b_hold1_c 0 PWL(0 0)
VC_HOLD1_C c_hold1_c 0 PWL(0 0 3n 0 3.02n {vdd})
IZ_HOLD1_C 0 xhold1_c.z PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_hold1_c find v(y_hold1_c) at=9.9n
.meas tran z_held_hold1_c find v(xhold1_c.z) at=9.9n
.meas tran y_worst_hold1_c min v(y_hold1_c) from=10n to=20n
.meas tran z_worst_hold1_c max v(xhold1_c.z) from=10n to=20n
.meas tran reached_hold1_c param='y_held_hold1_c > 0.9*vdd && z_held_hold1_c < 0.5*vdd'
.meas tran y_shift_hold1_c param='vdd - y_worst_hold1_c'
.meas tran z_shift_hold1_c param='z_worst_hold1_c'

* state A=0 B=1 C=0 Y=0
XHOLD0_B a_hold0_b b_hold0_b c_hold0_b y_hold0_b vdd 0 knv_th23_1
VA_HOLD0_B a_hold0_b 0 PWL(0 0)
VB_HOLD0_B b_hold0_b 0 PWL(0 0 1n 0 1.02n {vdd})
VC_HOLD0_B c_hold0_b 0 PWL(0 0)
IZ_HOLD0_B xhold0_b.z 0 PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_hold0_b find v(y_hold0_b) at=9.9n
.meas tran z_held_hold0_b find v(xhold0_b.z) at=9.9n
.meas tran y_worst_hold0_b max v(y_hold0_b) from=10n to=20n
.meas tran z_worst_hold0_b min v(xhold0_b.z) from=10n to=20n
.meas tran reached_hold0_b param='y_held_hold0_b < 0.1*vdd && z_held_hold0_b > 0.5*vdd'
.meas tran y_shift_hold0_b param='y_worst_hold0_b'
.meas tran z_shift_hold0_b param='vdd - z_worst_hold0_b'

* state A=0 B=1 C=0 Y=1
XHOLD1_B a_hold1_b b_hold1_b c_hold1_b y_hold1_b vdd 0 knv_th23_1
VA_HOLD1_B a_hold1_b 0 PWL(0 0 1n 0 1.02n {vdd} 5n {vdd} 5.02n 0)
VB_HOLD1_B b_hold1_b 0 PWL(0 0 3n 0 3.02n {vdd})
VC_HOLD1_B c_hold1_b 0 PWL(0 0)
IZ_HOLD1_B 0 xhold1_b.z PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_hold1_b find v(y_hold1_b) at=9.9n
.meas tran z_held_hold1_b find v(xhold1_b.z) at=9.9n
.meas tran y_worst_hold1_b min v(y_hold1_b) from=10n to=20n
.meas tran z_worst_hold1_b max v(xhold1_b.z) from=10n to=20n
.meas tran reached_hold1_b param='y_held_hold1_b > 0.9*vdd && z_held_hold1_b < 0.5*vdd'
.meas tran y_shift_hold1_b param='vdd - y_worst_hold1_b'
.meas tran z_shift_hold1_b param='z_worst_hold1_b'

* state A=1 B=0 C=0 Y=0
XHOLD0_A a_hold0_a b_hold0_a c_hold0_a y_hold0_a vdd 0 knv_th23_1
VA_HOLD0_A a_hold0_a 0 PWL(0 0 1n 0 1.02n {vdd})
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

* state A=1 B=0 C=0 Y=1
XHOLD1_A a_hold1_a b_hold1_a c_hold1_a y_hold1_a vdd 0 knv_th23_1
VA_HOLD1_A a_hold1_a 0 PWL(0 0 1n 0 1.02n {vdd})
VB_HOLD1_A b_hold1_a 0 PWL(0 0 3n 0 3.02n {vdd} 5n {vdd} 5.02n 0)
VC_HOLD1_A c_hold1_a 0 PWL(0 0)
IZ_HOLD1_A 0 xhold1_a.z PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_hold1_a find v(y_hold1_a) at=9.9n
.meas tran z_held_hold1_a find v(xhold1_a.z) at=9.9n
.meas tran y_worst_hold1_a min v(y_hold1_a) from=10n to=20n
.meas tran z_worst_hold1_a max v(xhold1_a.z) from=10n to=20n
.meas tran reached_hold1_a param='y_held_hold1_a > 0.9*vdd && z_held_hold1_a < 0.5*vdd'
.meas tran y_shift_hold1_a param='vdd - y_worst_hold1_a'
.meas tran z_shift_hold1_a param='z_worst_hold1_a'

* Totals
.meas tran knv_th23_1_states param='reached_hold0_c + reached_hold1_c + reached_hold0_b + reached_hold1_b + reached_hold0_a + reached_hold1_a'
.meas tran knv_th23_1_flips param='(y_shift_hold0_c > 0.1*vdd) + (y_shift_hold1_c > 0.1*vdd) + (y_shift_hold0_b > 0.1*vdd) + (y_shift_hold1_b > 0.1*vdd) + (y_shift_hold0_a > 0.1*vdd) + (y_shift_hold1_a > 0.1*vdd)'

.tran 5p 20n
.end
