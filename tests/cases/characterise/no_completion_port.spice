* knv_regtmr_1 without its completion output
.subckt knv_regtmr_1 D0 D1 KI RST Q0 Q1 VDD VSS
.ends
