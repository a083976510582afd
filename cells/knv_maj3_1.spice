* knv_maj3_1: 2-of-3 majority voter, Y = MAJ3(A, B, C)
.subckt knv_maj3_1 A B C Y VDD VSS

* set: Z low once two inputs are asserted
XS_A   Z  A n1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_B1  n1 B VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_C1  n1 C VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_B2  Z  B n2 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XS_C2  n2 C VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=1

* reset: Z high once two inputs are de-asserted
XR_A   Z  A p1 VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XR_B1  p1 B VDD VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XR_C1  p1 C VDD VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XR_B2  Z  B p2 VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XR_C2  p2 C VDD VDD sg13_lv_pmos w=1.19u l=0.13u ng=1

* output inverter
XI_N   Y  Z VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XI_P   Y  Z VDD VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
.ends
