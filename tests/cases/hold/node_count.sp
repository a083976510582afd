* Block of TH34W2 with B and C asserted and Y high whose instance leaves out the node of D

* state A=0 B=1 C=1 D=0 Y=1
XTH34W2_HOLD1_BC a_th34w2_hold1_bc b_th34w2_hold1_bc c_th34w2_hold1_bc y_th34w2_hold1_bc vdd 0 knv_th34w2_1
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
