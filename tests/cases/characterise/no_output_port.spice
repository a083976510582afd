* knv_th23_1 without its output
.subckt knv_th23_1 A B C VDD VSS
R1 A B 1k
.ends knv_th23_1
