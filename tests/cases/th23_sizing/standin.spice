* Behavioural knv_th23_1 whose delays and hold deviations follow from R and C
* Z charges through 20k and discharges through 10k into 10f. It is pulled to
* VDD when no input is asserted, or one is and Y is low, and to VSS otherwise.
* Y is VDD - V(Z), so Y crosses VDD/2 exactly when Z does.
.subckt knv_th23_1 A B C Y VDD VSS
Bcount count VSS V = (v(a,vss) > v(vdd,vss)/2) + (v(b,vss) > v(vdd,vss)/2) + (v(c,vss) > v(vdd,vss)/2)
Bzi zi VSS V = (v(count,vss) > 1.5 || (v(count,vss) > 0.5 && v(y,vss) > v(vdd,vss)/2)) ? 0 : v(vdd,vss)
Bz VSS z I = (v(zi,vss) - v(z,vss)) / (v(zi,vss) > v(z,vss) ? 20e3 : 10e3)
Cz z VSS 10f
By Y VSS V = v(vdd,vss) - v(z,vss)
.ends
