* knv_fill_1: fill of 1 site(s), rails only
.subckt knv_fill_1 VDD VSS
.ends
