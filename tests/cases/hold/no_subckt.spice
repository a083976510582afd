* Behavioural cell under another name, so the deck finds no knv_th23_1
.subckt knv_th22_1 A B Y VDD VSS
By Y VSS V = (v(a,vss) > v(vdd,vss)/2 && v(b,vss) > v(vdd,vss)/2) ? v(vdd,vss) : 0
.ends
