* A netlist of another cell
.subckt knv_th22_1 A B Y VDD VSS
R1 A Y 1k
.ends
