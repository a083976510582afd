* knv_th23_1 with a port that the model does not know
.subckt knv_th23_1 A B C D Y VDD VSS
R1 A Y 1k
.ends knv_th23_1
