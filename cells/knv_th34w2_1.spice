* knv_th34w2_1: 3-of-4 threshold gate with hysteresis and weight 2 on A, Y = TH34W2(A, B, C, D)
.subckt knv_th34w2_1 A B C D Y VDD VSS

* set: Z low on A(B + C + D) + BCD
XS_A   Z  A n1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_B1  n1 B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_C1  n1 C VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_D1  n1 D VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_B2  Z  B n2 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_C2  n2 C n3 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_D2  n3 D VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1

* hold1: keeps Z low while Y is high and any input is asserted
XH1_Y  Z  Y n4 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XH1_A  n4 A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XH1_B  n4 B VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XH1_C  n4 C VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XH1_D  n4 D VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* reset: Z high once every input is de-asserted. The three devices nearest
* VDD have two fingers each, because the four-high stack sets the falling edge of Y.
XR_A   p1 A VDD VDD sg13_lv_pmos w=2.38u l=0.13u ng=2
XR_B   p2 B p1 VDD sg13_lv_pmos w=2.38u l=0.13u ng=2
XR_C   p3 C p2 VDD sg13_lv_pmos w=2.38u l=0.13u ng=2
XR_D   Z  D p3 VDD sg13_lv_pmos w=1.19u l=0.13u ng=1

* hold0: keeps Z high while Y is low and the weighted count is under 3,
* !A(!B + !C + !D) + !B!C!D. With A alone asserted, Z is held through the
* B1-C1-D1 branch, so that branch is as wide as XH0_Y.
XH0_Y  p4 Y VDD VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XH0_A  p5 A p4 VDD sg13_lv_pmos w=0.77u l=0.13u ng=1
XH0_B2 Z  B p5 VDD sg13_lv_pmos w=0.77u l=0.13u ng=1
XH0_C2 Z  C p5 VDD sg13_lv_pmos w=0.77u l=0.13u ng=1
XH0_D2 Z  D p5 VDD sg13_lv_pmos w=0.77u l=0.13u ng=1
XH0_B1 p6 B p4 VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XH0_C1 p7 C p6 VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XH0_D1 Z  D p7 VDD sg13_lv_pmos w=1.19u l=0.13u ng=1

* output inverter
XI_N   Y  Z VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XI_P   Y  Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
