* knv_th23_1 that includes a file that does not exist, so ngspice stops with an error
.subckt knv_th23_1 A B C Y VDD VSS
.include no_such_file.spice
.ends
