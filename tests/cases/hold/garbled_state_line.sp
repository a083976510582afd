* Block whose state line has no level of Y

* state A=0 B=1 C=0 Y=
XHOLD1_B a_hold1_b b_hold1_b c_hold1_b y_hold1_b vdd 0 knv_th23_1
VA_HOLD1_B a_hold1_b 0 PWL(0 0 1n 0 1.02n {vdd} 5n {vdd} 5.02n 0)
VB_HOLD1_B b_hold1_b 0 PWL(0 0 3n 0 3.02n {vdd})
VC_HOLD1_B c_hold1_b 0 PWL(0 0)
IZ_HOLD1_B 0 xhold1_b.z PWL(0 0 10n 0 10.01n {idis} 15n {idis} 15.01n 0)
