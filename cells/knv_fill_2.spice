* knv_fill_2: fill of 2 site(s), rails only
.subckt knv_fill_2 VDD VSS
.ends
