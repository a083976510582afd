* Behavioural threshold gates with their hold strength and output delay set by parameters
* Z is driven through 1k, or through rhold_a, rhold_b, rhold_c or rhold_d in a
* hold state, after the first asserted input in pin order. It goes to VSS once
* the weighted count reaches the threshold, or while any input is asserted and
* Y is high (only while keeps is 1), and to VDD otherwise. Y is VDD - V(Z) after
* a matched line of delay ydelay, so 5 uA move Y by exactly 5 uA x rhold.
.subckt knv_th23_1 A B C Y VDD VSS
Bcount count VSS V = (v(a,vss) > v(vdd,vss)/2) + (v(b,vss) > v(vdd,vss)/2) + (v(c,vss) > v(vdd,vss)/2)
Bzi zi VSS V = (v(count,vss) > 1.5 || ({keeps} > 0.5 && v(count,vss) > 0.5 && v(inner,vss) > v(vdd,vss)/2)) ? 0 : v(vdd,vss)
Bz VSS z I = (v(zi,vss) - v(z,vss)) / (v(count,vss) > 0.5 && v(count,vss) < 1.5 ? (v(a,vss) > v(vdd,vss)/2 ? {rhold_a} : v(b,vss) > v(vdd,vss)/2 ? {rhold_b} : {rhold_c}) : 1k)
Cz z VSS 10f
Binner inner VSS V = v(vdd,vss) - v(z,vss)
Tdelay inner VSS Y VSS z0=100 td={ydelay}
Rend Y VSS 100
.ends

.subckt knv_th22_1 A B Y VDD VSS
Bcount count VSS V = (v(a,vss) > v(vdd,vss)/2) + (v(b,vss) > v(vdd,vss)/2)
Bzi zi VSS V = (v(count,vss) > 1.5 || ({keeps} > 0.5 && v(count,vss) > 0.5 && v(inner,vss) > v(vdd,vss)/2)) ? 0 : v(vdd,vss)
Bz VSS z I = (v(zi,vss) - v(z,vss)) / (v(count,vss) > 0.5 && v(count,vss) < 1.5 ? (v(a,vss) > v(vdd,vss)/2 ? {rhold_a} : {rhold_b}) : 1k)
Cz z VSS 10f
Binner inner VSS V = v(vdd,vss) - v(z,vss)
Tdelay inner VSS Y VSS z0=100 td={ydelay}
Rend Y VSS 100
.ends

* RST high holds Y low, as the NOR output of the drawn cell does
.subckt knv_th22n_1 A B RST Y VDD VSS
Bcount count VSS V = (v(a,vss) > v(vdd,vss)/2) + (v(b,vss) > v(vdd,vss)/2)
Bzi zi VSS V = (v(count,vss) > 1.5 || ({keeps} > 0.5 && v(count,vss) > 0.5 && v(inner,vss) > v(vdd,vss)/2)) ? 0 : v(vdd,vss)
Bz VSS z I = (v(zi,vss) - v(z,vss)) / (v(count,vss) > 0.5 && v(count,vss) < 1.5 ? (v(a,vss) > v(vdd,vss)/2 ? {rhold_a} : {rhold_b}) : 1k)
Cz z VSS 10f
Binner inner VSS V = v(rst,vss) > v(vdd,vss)/2 ? 0 : v(vdd,vss) - v(z,vss)
Tdelay inner VSS Y VSS z0=100 td={ydelay}
Rend Y VSS 100
.ends

* A counts twice, and the threshold is 3
.subckt knv_th34w2_1 A B C D Y VDD VSS
Bcount count VSS V = 2 * (v(a,vss) > v(vdd,vss)/2) + (v(b,vss) > v(vdd,vss)/2) + (v(c,vss) > v(vdd,vss)/2) + (v(d,vss) > v(vdd,vss)/2)
Bzi zi VSS V = (v(count,vss) > 2.5 || ({keeps} > 0.5 && v(count,vss) > 0.5 && v(inner,vss) > v(vdd,vss)/2)) ? 0 : v(vdd,vss)
Bz VSS z I = (v(zi,vss) - v(z,vss)) / (v(count,vss) > 0.5 && v(count,vss) < 2.5 ? (v(a,vss) > v(vdd,vss)/2 ? {rhold_a} : v(b,vss) > v(vdd,vss)/2 ? {rhold_b} : v(c,vss) > v(vdd,vss)/2 ? {rhold_c} : {rhold_d}) : 1k)
Cz z VSS 10f
Binner inner VSS V = v(vdd,vss) - v(z,vss)
Tdelay inner VSS Y VSS z0=100 td={ydelay}
Rend Y VSS 100
.ends
