* knv_regtmr_1: triple-redundant dual-rail register bit, Q0 and Q1 voted from three TH22N copies each, KO = NOR(Q0, Q1)
.subckt knv_regtmr_1 D0 D1 KI RST Q0 Q1 KO VDD VSS

* rail 0 copies
XQ0A D0 KI RST Q0a VDD VSS knv_th22n_1
XQ0B D0 KI RST Q0b VDD VSS knv_th22n_1
XQ0C D0 KI RST Q0c VDD VSS knv_th22n_1

* rail 1 copies
XQ1A D1 KI RST Q1a VDD VSS knv_th22n_1
XQ1B D1 KI RST Q1b VDD VSS knv_th22n_1
XQ1C D1 KI RST Q1c VDD VSS knv_th22n_1

* voters
XV0 Q0a Q0b Q0c Q0 VDD VSS knv_maj3_1
XV1 Q1a Q1b Q1c Q1 VDD VSS knv_maj3_1

* completion, KO high while both voted rails are low
XK_N0 KO Q0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XK_N1 KO Q1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XK_P0 p1 Q0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XK_P1 KO Q1 p1  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
