* Hold bench of knv_th34w2_1 without the state of B and C asserted and Y low
.options num_threads=1
.param idis=5u
VDD vdd 0 {vdd}

* state A=0 B=0 C=0 D=1 Y=0
XTH34W2_HOLD0_D a_th34w2_hold0_d b_th34w2_hold0_d c_th34w2_hold0_d d_th34w2_hold0_d y_th34w2_hold0_d vdd 0 knv_th34w2_1
VA_TH34W2_HOLD0_D a_th34w2_hold0_d 0 PWL(0 0)
VB_TH34W2_HOLD0_D b_th34w2_hold0_d 0 PWL(0 0)
VC_TH34W2_HOLD0_D c_th34w2_hold0_d 0 PWL(0 0)
VD_TH34W2_HOLD0_D d_th34w2_hold0_d 0 PWL(0 0 1n 0 1.02n {vdd})
IZ_TH34W2_HOLD0_D xth34w2_hold0_d.z 0 PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th34w2_hold0_d find v(y_th34w2_hold0_d) at=9.9n
.meas tran z_held_th34w2_hold0_d find v(xth34w2_hold0_d.z) at=9.9n
.meas tran y_worst_th34w2_hold0_d max v(y_th34w2_hold0_d) from=10n to=20n
.meas tran z_worst_th34w2_hold0_d min v(xth34w2_hold0_d.z) from=10n to=20n
.meas tran reached_th34w2_hold0_d param='y_held_th34w2_hold0_d < 0.1*vdd && z_held_th34w2_hold0_d > 0.5*vdd'
.meas tran y_shift_th34w2_hold0_d param='y_worst_th34w2_hold0_d'
.meas tran z_shift_th34w2_hold0_d param='vdd - z_worst_th34w2_hold0_d'

* state A=0 B=0 C=0 D=1 Y=1
XTH34W2_HOLD1_D a_th34w2_hold1_d b_th34w2_hold1_d c_th34w2_hold1_d d_th34w2_hold1_d y_th34w2_hold1_d vdd 0 knv_th34w2_1
VA_TH34W2_HOLD1_D a_th34w2_hold1_d 0 PWL(0 0 1n 0 1.02n {vdd} 5n {vdd} 5.02n 0)
VB_TH34W2_HOLD1_D b_th34w2_hold1_d 0 PWL(0 0)
VC_TH34W2_HOLD1_D c_th34w2_hold1_d 0 PWL(0 0)
VD_TH34W2_HOLD1_D d_th34w2_hold1_d 0 PWL(0 0 3n 0 3.02n {vdd})
IZ_TH34W2_HOLD1_D 0 xth34w2_hold1_d.z PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th34w2_hold1_d find v(y_th34w2_hold1_d) at=9.9n
.meas tran z_held_th34w2_hold1_d find v(xth34w2_hold1_d.z) at=9.9n
.meas tran y_worst_th34w2_hold1_d min v(y_th34w2_hold1_d) from=10n to=20n
.meas tran z_worst_th34w2_hold1_d max v(xth34w2_hold1_d.z) from=10n to=20n
.meas tran reached_th34w2_hold1_d param='y_held_th34w2_hold1_d > 0.9*vdd && z_held_th34w2_hold1_d < 0.5*vdd'
.meas tran y_shift_th34w2_hold1_d param='vdd - y_worst_th34w2_hold1_d'
.meas tran z_shift_th34w2_hold1_d param='z_worst_th34w2_hold1_d'

* state A=0 B=0 C=1 D=0 Y=0
XTH34W2_HOLD0_C a_th34w2_hold0_c b_th34w2_hold0_c c_th34w2_hold0_c d_th34w2_hold0_c y_th34w2_hold0_c vdd 0 knv_th34w2_1
VA_TH34W2_HOLD0_C a_th34w2_hold0_c 0 PWL(0 0)
VB_TH34W2_HOLD0_C b_th34w2_hold0_c 0 PWL(0 0)
VC_TH34W2_HOLD0_C c_th34w2_hold0_c 0 PWL(0 0 1n 0 1.02n {vdd})
VD_TH34W2_HOLD0_C d_th34w2_hold0_c 0 PWL(0 0)
IZ_TH34W2_HOLD0_C xth34w2_hold0_c.z 0 PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th34w2_hold0_c find v(y_th34w2_hold0_c) at=9.9n
.meas tran z_held_th34w2_hold0_c find v(xth34w2_hold0_c.z) at=9.9n
.meas tran y_worst_th34w2_hold0_c max v(y_th34w2_hold0_c) from=10n to=20n
.meas tran z_worst_th34w2_hold0_c min v(xth34w2_hold0_c.z) from=10n to=20n
.meas tran reached_th34w2_hold0_c param='y_held_th34w2_hold0_c < 0.1*vdd && z_held_th34w2_hold0_c > 0.5*vdd'
.meas tran y_shift_th34w2_hold0_c param='y_worst_th34w2_hold0_c'
.meas tran z_shift_th34w2_hold0_c param='vdd - z_worst_th34w2_hold0_c'

* state A=0 B=0 C=1 D=0 Y=1
XTH34W2_HOLD1_C a_th34w2_hold1_c b_th34w2_hold1_c c_th34w2_hold1_c d_th34w2_hold1_c y_th34w2_hold1_c vdd 0 knv_th34w2_1
VA_TH34W2_HOLD1_C a_th34w2_hold1_c 0 PWL(0 0 1n 0 1.02n {vdd} 5n {vdd} 5.02n 0)
VB_TH34W2_HOLD1_C b_th34w2_hold1_c 0 PWL(0 0)
VC_TH34W2_HOLD1_C c_th34w2_hold1_c 0 PWL(0 0 3n 0 3.02n {vdd})
VD_TH34W2_HOLD1_C d_th34w2_hold1_c 0 PWL(0 0)
IZ_TH34W2_HOLD1_C 0 xth34w2_hold1_c.z PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th34w2_hold1_c find v(y_th34w2_hold1_c) at=9.9n
.meas tran z_held_th34w2_hold1_c find v(xth34w2_hold1_c.z) at=9.9n
.meas tran y_worst_th34w2_hold1_c min v(y_th34w2_hold1_c) from=10n to=20n
.meas tran z_worst_th34w2_hold1_c max v(xth34w2_hold1_c.z) from=10n to=20n
.meas tran reached_th34w2_hold1_c param='y_held_th34w2_hold1_c > 0.9*vdd && z_held_th34w2_hold1_c < 0.5*vdd'
.meas tran y_shift_th34w2_hold1_c param='vdd - y_worst_th34w2_hold1_c'
.meas tran z_shift_th34w2_hold1_c param='z_worst_th34w2_hold1_c'

* state A=0 B=0 C=1 D=1 Y=0
XTH34W2_HOLD0_CD a_th34w2_hold0_cd b_th34w2_hold0_cd c_th34w2_hold0_cd d_th34w2_hold0_cd y_th34w2_hold0_cd vdd 0 knv_th34w2_1
VA_TH34W2_HOLD0_CD a_th34w2_hold0_cd 0 PWL(0 0)
VB_TH34W2_HOLD0_CD b_th34w2_hold0_cd 0 PWL(0 0)
VC_TH34W2_HOLD0_CD c_th34w2_hold0_cd 0 PWL(0 0 1n 0 1.02n {vdd})
VD_TH34W2_HOLD0_CD d_th34w2_hold0_cd 0 PWL(0 0 3n 0 3.02n {vdd})
IZ_TH34W2_HOLD0_CD xth34w2_hold0_cd.z 0 PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th34w2_hold0_cd find v(y_th34w2_hold0_cd) at=9.9n
.meas tran z_held_th34w2_hold0_cd find v(xth34w2_hold0_cd.z) at=9.9n
.meas tran y_worst_th34w2_hold0_cd max v(y_th34w2_hold0_cd) from=10n to=20n
.meas tran z_worst_th34w2_hold0_cd min v(xth34w2_hold0_cd.z) from=10n to=20n
.meas tran reached_th34w2_hold0_cd param='y_held_th34w2_hold0_cd < 0.1*vdd && z_held_th34w2_hold0_cd > 0.5*vdd'
.meas tran y_shift_th34w2_hold0_cd param='y_worst_th34w2_hold0_cd'
.meas tran z_shift_th34w2_hold0_cd param='vdd - z_worst_th34w2_hold0_cd'

* state A=0 B=0 C=1 D=1 Y=1
XTH34W2_HOLD1_CD a_th34w2_hold1_cd b_th34w2_hold1_cd c_th34w2_hold1_cd d_th34w2_hold1_cd y_th34w2_hold1_cd vdd 0 knv_th34w2_1
VA_TH34W2_HOLD1_CD a_th34w2_hold1_cd 0 PWL(0 0 1n 0 1.02n {vdd} 5n {vdd} 5.02n 0)
VB_TH34W2_HOLD1_CD b_th34w2_hold1_cd 0 PWL(0 0)
VC_TH34W2_HOLD1_CD c_th34w2_hold1_cd 0 PWL(0 0 3n 0 3.02n {vdd})
VD_TH34W2_HOLD1_CD d_th34w2_hold1_cd 0 PWL(0 0 7n 0 7.02n {vdd})
IZ_TH34W2_HOLD1_CD 0 xth34w2_hold1_cd.z PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th34w2_hold1_cd find v(y_th34w2_hold1_cd) at=9.9n
.meas tran z_held_th34w2_hold1_cd find v(xth34w2_hold1_cd.z) at=9.9n
.meas tran y_worst_th34w2_hold1_cd min v(y_th34w2_hold1_cd) from=10n to=20n
.meas tran z_worst_th34w2_hold1_cd max v(xth34w2_hold1_cd.z) from=10n to=20n
.meas tran reached_th34w2_hold1_cd param='y_held_th34w2_hold1_cd > 0.9*vdd && z_held_th34w2_hold1_cd < 0.5*vdd'
.meas tran y_shift_th34w2_hold1_cd param='vdd - y_worst_th34w2_hold1_cd'
.meas tran z_shift_th34w2_hold1_cd param='z_worst_th34w2_hold1_cd'

* state A=0 B=1 C=0 D=0 Y=0
XTH34W2_HOLD0_B a_th34w2_hold0_b b_th34w2_hold0_b c_th34w2_hold0_b d_th34w2_hold0_b y_th34w2_hold0_b vdd 0 knv_th34w2_1
VA_TH34W2_HOLD0_B a_th34w2_hold0_b 0 PWL(0 0)
VB_TH34W2_HOLD0_B b_th34w2_hold0_b 0 PWL(0 0 1n 0 1.02n {vdd})
VC_TH34W2_HOLD0_B c_th34w2_hold0_b 0 PWL(0 0)
VD_TH34W2_HOLD0_B d_th34w2_hold0_b 0 PWL(0 0)
IZ_TH34W2_HOLD0_B xth34w2_hold0_b.z 0 PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th34w2_hold0_b find v(y_th34w2_hold0_b) at=9.9n
.meas tran z_held_th34w2_hold0_b find v(xth34w2_hold0_b.z) at=9.9n
.meas tran y_worst_th34w2_hold0_b max v(y_th34w2_hold0_b) from=10n to=20n
.meas tran z_worst_th34w2_hold0_b min v(xth34w2_hold0_b.z) from=10n to=20n
.meas tran reached_th34w2_hold0_b param='y_held_th34w2_hold0_b < 0.1*vdd && z_held_th34w2_hold0_b > 0.5*vdd'
.meas tran y_shift_th34w2_hold0_b param='y_worst_th34w2_hold0_b'
.meas tran z_shift_th34w2_hold0_b param='vdd - z_worst_th34w2_hold0_b'

* state A=0 B=1 C=0 D=0 Y=1
XTH34W2_HOLD1_B a_th34w2_hold1_b b_th34w2_hold1_b c_th34w2_hold1_b d_th34w2_hold1_b y_th34w2_hold1_b vdd 0 knv_th34w2_1
VA_TH34W2_HOLD1_B a_th34w2_hold1_b 0 PWL(0 0 1n 0 1.02n {vdd} 5n {vdd} 5.02n 0)
VB_TH34W2_HOLD1_B b_th34w2_hold1_b 0 PWL(0 0 3n 0 3.02n {vdd})
VC_TH34W2_HOLD1_B c_th34w2_hold1_b 0 PWL(0 0)
VD_TH34W2_HOLD1_B d_th34w2_hold1_b 0 PWL(0 0)
IZ_TH34W2_HOLD1_B 0 xth34w2_hold1_b.z PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th34w2_hold1_b find v(y_th34w2_hold1_b) at=9.9n
.meas tran z_held_th34w2_hold1_b find v(xth34w2_hold1_b.z) at=9.9n
.meas tran y_worst_th34w2_hold1_b min v(y_th34w2_hold1_b) from=10n to=20n
.meas tran z_worst_th34w2_hold1_b max v(xth34w2_hold1_b.z) from=10n to=20n
.meas tran reached_th34w2_hold1_b param='y_held_th34w2_hold1_b > 0.9*vdd && z_held_th34w2_hold1_b < 0.5*vdd'
.meas tran y_shift_th34w2_hold1_b param='vdd - y_worst_th34w2_hold1_b'
.meas tran z_shift_th34w2_hold1_b param='z_worst_th34w2_hold1_b'

* state A=0 B=1 C=0 D=1 Y=0
XTH34W2_HOLD0_BD a_th34w2_hold0_bd b_th34w2_hold0_bd c_th34w2_hold0_bd d_th34w2_hold0_bd y_th34w2_hold0_bd vdd 0 knv_th34w2_1
VA_TH34W2_HOLD0_BD a_th34w2_hold0_bd 0 PWL(0 0)
VB_TH34W2_HOLD0_BD b_th34w2_hold0_bd 0 PWL(0 0 1n 0 1.02n {vdd})
VC_TH34W2_HOLD0_BD c_th34w2_hold0_bd 0 PWL(0 0)
VD_TH34W2_HOLD0_BD d_th34w2_hold0_bd 0 PWL(0 0 3n 0 3.02n {vdd})
IZ_TH34W2_HOLD0_BD xth34w2_hold0_bd.z 0 PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th34w2_hold0_bd find v(y_th34w2_hold0_bd) at=9.9n
.meas tran z_held_th34w2_hold0_bd find v(xth34w2_hold0_bd.z) at=9.9n
.meas tran y_worst_th34w2_hold0_bd max v(y_th34w2_hold0_bd) from=10n to=20n
.meas tran z_worst_th34w2_hold0_bd min v(xth34w2_hold0_bd.z) from=10n to=20n
.meas tran reached_th34w2_hold0_bd param='y_held_th34w2_hold0_bd < 0.1*vdd && z_held_th34w2_hold0_bd > 0.5*vdd'
.meas tran y_shift_th34w2_hold0_bd param='y_worst_th34w2_hold0_bd'
.meas tran z_shift_th34w2_hold0_bd param='vdd - z_worst_th34w2_hold0_bd'

* state A=0 B=1 C=0 D=1 Y=1
XTH34W2_HOLD1_BD a_th34w2_hold1_bd b_th34w2_hold1_bd c_th34w2_hold1_bd d_th34w2_hold1_bd y_th34w2_hold1_bd vdd 0 knv_th34w2_1
VA_TH34W2_HOLD1_BD a_th34w2_hold1_bd 0 PWL(0 0 1n 0 1.02n {vdd} 5n {vdd} 5.02n 0)
VB_TH34W2_HOLD1_BD b_th34w2_hold1_bd 0 PWL(0 0 3n 0 3.02n {vdd})
VC_TH34W2_HOLD1_BD c_th34w2_hold1_bd 0 PWL(0 0)
VD_TH34W2_HOLD1_BD d_th34w2_hold1_bd 0 PWL(0 0 7n 0 7.02n {vdd})
IZ_TH34W2_HOLD1_BD 0 xth34w2_hold1_bd.z PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th34w2_hold1_bd find v(y_th34w2_hold1_bd) at=9.9n
.meas tran z_held_th34w2_hold1_bd find v(xth34w2_hold1_bd.z) at=9.9n
.meas tran y_worst_th34w2_hold1_bd min v(y_th34w2_hold1_bd) from=10n to=20n
.meas tran z_worst_th34w2_hold1_bd max v(xth34w2_hold1_bd.z) from=10n to=20n
.meas tran reached_th34w2_hold1_bd param='y_held_th34w2_hold1_bd > 0.9*vdd && z_held_th34w2_hold1_bd < 0.5*vdd'
.meas tran y_shift_th34w2_hold1_bd param='vdd - y_worst_th34w2_hold1_bd'
.meas tran z_shift_th34w2_hold1_bd param='z_worst_th34w2_hold1_bd'

* state A=0 B=1 C=1 D=0 Y=1
XTH34W2_HOLD1_BC a_th34w2_hold1_bc b_th34w2_hold1_bc c_th34w2_hold1_bc d_th34w2_hold1_bc y_th34w2_hold1_bc vdd 0 knv_th34w2_1
VA_TH34W2_HOLD1_BC a_th34w2_hold1_bc 0 PWL(0 0 1n 0 1.02n {vdd} 5n {vdd} 5.02n 0)
VB_TH34W2_HOLD1_BC b_th34w2_hold1_bc 0 PWL(0 0 3n 0 3.02n {vdd})
VC_TH34W2_HOLD1_BC c_th34w2_hold1_bc 0 PWL(0 0 7n 0 7.02n {vdd})
VD_TH34W2_HOLD1_BC d_th34w2_hold1_bc 0 PWL(0 0)
IZ_TH34W2_HOLD1_BC 0 xth34w2_hold1_bc.z PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th34w2_hold1_bc find v(y_th34w2_hold1_bc) at=9.9n
.meas tran z_held_th34w2_hold1_bc find v(xth34w2_hold1_bc.z) at=9.9n
.meas tran y_worst_th34w2_hold1_bc min v(y_th34w2_hold1_bc) from=10n to=20n
.meas tran z_worst_th34w2_hold1_bc max v(xth34w2_hold1_bc.z) from=10n to=20n
.meas tran reached_th34w2_hold1_bc param='y_held_th34w2_hold1_bc > 0.9*vdd && z_held_th34w2_hold1_bc < 0.5*vdd'
.meas tran y_shift_th34w2_hold1_bc param='vdd - y_worst_th34w2_hold1_bc'
.meas tran z_shift_th34w2_hold1_bc param='z_worst_th34w2_hold1_bc'

* state A=1 B=0 C=0 D=0 Y=0
XTH34W2_HOLD0_A a_th34w2_hold0_a b_th34w2_hold0_a c_th34w2_hold0_a d_th34w2_hold0_a y_th34w2_hold0_a vdd 0 knv_th34w2_1
VA_TH34W2_HOLD0_A a_th34w2_hold0_a 0 PWL(0 0 1n 0 1.02n {vdd})
VB_TH34W2_HOLD0_A b_th34w2_hold0_a 0 PWL(0 0)
VC_TH34W2_HOLD0_A c_th34w2_hold0_a 0 PWL(0 0)
VD_TH34W2_HOLD0_A d_th34w2_hold0_a 0 PWL(0 0)
IZ_TH34W2_HOLD0_A xth34w2_hold0_a.z 0 PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
.meas tran y_held_th34w2_hold0_a find v(y_th34w2_hold0_a) at=9.9n
.meas tran z_held_th34w2_hold0_a find v(xth34w2_hold0_a.z) at=9.9n
.meas tran y_worst_th34w2_hold0_a max v(y_th34w2_hold0_a) from=10n to=20n
.meas tran z_worst_th34w2_hold0_a min v(xth34w2_hold0_a.z) from=10n to=20n
.meas tran reached_th34w2_hold0_a param='y_held_th34w2_hold0_a < 0.1*vdd && z_held_th34w2_hold0_a > 0.5*vdd'
.meas tran y_shift_th34w2_hold0_a param='y_worst_th34w2_hold0_a'
.meas tran z_shift_th34w2_hold0_a param='vdd - z_worst_th34w2_hold0_a'

* state A=1 B=0 C=0 D=0 Y=1
XTH34W2_HOLD1_A a_th34w2_hold1_a b_th34w2_hold1_a c_th34w2_hold1_a d_th34w2_hold1_a y_th34w2_hold1_a vdd 0 knv_th34w2_1
VA_TH34W2_HOLD1_A a_th34w2_hold1_a 0 PWL(0 0 1n 0 1.02n {vdd})
VB_TH34W2_HOLD1_A b_th34w2_hold1_a 0 PWL(0 0 3n 0 3.02n {vdd} 5n {vdd} 5.02n 0)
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
