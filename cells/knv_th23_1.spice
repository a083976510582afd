* knv_th23_1: 2-of-3 threshold gate with hysteresis, Y = TH23(A, B, C)
.subckt knv_th23_1 A B C Y VDD VSS

* set: Z low once two inputs are asserted
XS_A   Z  A n1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_B1  n1 B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_C1  n1 C VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_B2  Z  B n2 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_C2  n2 C VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1

* hold1: keeps Z low while Y is high and any input is asserted
XH1_Y  Z  Y n3 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XH1_A  n3 A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XH1_B  n3 B VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XH1_C  n3 C VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* reset: Z high once every input is de-asserted
XR_A   p1 A VDD VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XR_B   p2 B p1 VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XR_C   Z  C p2 VDD sg13_lv_pmos w=0.77u l=0.13u ng=1

* hold0: keeps Z high while Y is low and fewer than two inputs are asserted
XH0_Y  p3 Y VDD VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XH0_A  p4 A p3 VDD sg13_lv_pmos w=0.77u l=0.13u ng=1
XH0_B1 Z  B p4 VDD sg13_lv_pmos w=0.77u l=0.13u ng=1
XH0_C1 Z  C p4 VDD sg13_lv_pmos w=0.77u l=0.13u ng=1
XH0_B2 p5 B p3 VDD sg13_lv_pmos w=0.77u l=0.13u ng=1
XH0_C2 Z  C p5 VDD sg13_lv_pmos w=0.77u l=0.13u ng=1

* output inverter
XI_N   Y  Z VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XI_P   Y  Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
