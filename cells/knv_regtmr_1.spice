* knv_regtmr_1: triple-redundant dual-rail register bit, Q0 and Q1 voted from three TH22N copies each, KO = !(Q0 + Q1) taken from the voters' inner nodes
.subckt knv_regtmr_1 D0 D1 KI RST Q0 Q1 KO VDD VSS

* rail 0 copies
XQ0A D0 KI RST Q0a VDD VSS knv_th22n_1
XQ0B D0 KI RST Q0b VDD VSS knv_th22n_1
XQ0C D0 KI RST Q0c VDD VSS knv_th22n_1

* rail 1 copies
XQ1A D1 KI RST Q1a VDD VSS knv_th22n_1
XQ1B D1 KI RST Q1b VDD VSS knv_th22n_1
XQ1C D1 KI RST Q1c VDD VSS knv_th22n_1

* voters, the knv_maj3_1 subcells of the layout written out device by device,
* because the completion gate takes its inputs from their inner nodes V0_Z and V1_Z

* rail 0 voter, V0_Z = !MAJ3(Q0a, Q0b, Q0c)
XV0_S_A   V0_Z  Q0a V0_N1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XV0_S_B1  V0_N1 Q0b VSS   VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XV0_S_C1  V0_N1 Q0c VSS   VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XV0_S_B2  V0_Z  Q0b V0_N2 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XV0_S_C2  V0_N2 Q0c VSS   VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XV0_R_A   V0_Z  Q0a V0_P1 VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XV0_R_B1  V0_P1 Q0b VDD   VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XV0_R_C1  V0_P1 Q0c VDD   VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XV0_R_B2  V0_Z  Q0b V0_P2 VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XV0_R_C2  V0_P2 Q0c VDD   VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XV0_I_N   Q0    V0_Z VSS  VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XV0_I_P   Q0    V0_Z VDD  VDD sg13_lv_pmos w=1.19u l=0.13u ng=1

* rail 1 voter, V1_Z = !MAJ3(Q1a, Q1b, Q1c)
XV1_S_A   V1_Z  Q1a V1_N1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XV1_S_B1  V1_N1 Q1b VSS   VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XV1_S_C1  V1_N1 Q1c VSS   VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XV1_S_B2  V1_Z  Q1b V1_N2 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XV1_S_C2  V1_N2 Q1c VSS   VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XV1_R_A   V1_Z  Q1a V1_P1 VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XV1_R_B1  V1_P1 Q1b VDD   VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XV1_R_C1  V1_P1 Q1c VDD   VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XV1_R_B2  V1_Z  Q1b V1_P2 VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XV1_R_C2  V1_P2 Q1c VDD   VDD sg13_lv_pmos w=1.19u l=0.13u ng=1
XV1_I_N   Q1    V1_Z VSS  VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XV1_I_P   Q1    V1_Z VDD  VDD sg13_lv_pmos w=1.19u l=0.13u ng=1

* completion, KO = V0_Z & V1_Z, high while both voted rails are low
* KO is taken from the voters' Z nodes rather than from Q0 and Q1, so the
* loads on Q0 and Q1 do not slow it.
XK_N0  K    V0_Z K_N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XK_N1  K_N1 V1_Z VSS  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XK_P0  K    V0_Z VDD  VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XK_P1  K    V1_Z VDD  VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XK_IN  KO   K    VSS  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XK_IP  KO   K    VDD  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
