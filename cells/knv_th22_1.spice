* knv_th22_1: 2-of-2 threshold gate with hysteresis (C-element), Y = TH22(A, B)
.subckt knv_th22_1 A B Y VDD VSS

* set: Z low once both inputs are asserted
XS_A   Z  A n1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_B   n1 B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1

* hold1: keeps Z low while Y is high and either input is asserted
XH1_Y  Z  Y n2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XH1_A  n2 A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XH1_B  n2 B VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* reset: Z high once both inputs are de-asserted
XR_A   p1 A VDD VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XR_B   Z  B p1 VDD sg13_lv_pmos w=1.19u l=0.13u ng=1

* hold0: keeps Z high while Y is low and either input is de-asserted
XH0_Y  p2 Y VDD VDD sg13_lv_pmos w=0.77u l=0.13u ng=1
XH0_A  Z  A p2 VDD sg13_lv_pmos w=0.77u l=0.13u ng=1
XH0_B  Z  B p2 VDD sg13_lv_pmos w=0.77u l=0.13u ng=1

* output inverter
XI_N   Y  Z VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XI_P   Y  Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
