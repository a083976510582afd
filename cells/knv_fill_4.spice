* knv_fill_4: fill of 4 site(s), rails only
.subckt knv_fill_4 VDD VSS
.ends
