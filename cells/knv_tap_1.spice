* knv_tap_1: NWell tie under VDD, substrate tie under VSS
.subckt knv_tap_1 VDD VSS
.ends
