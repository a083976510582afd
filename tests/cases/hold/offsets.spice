* Behavioural knv_th23_1 whose levels before the disturbance are set by parameters
* The cell keeps its state in core as standin.spice does, through 1k. Y sits
* ylow x VDD above VSS when low and yhigh x VDD below VDD when high, and the
* node Z that the deck probes reads core + zoffset. Z is driven by a voltage
* source, so the 5 uA move nothing.
.subckt knv_th23_1 A B C Y VDD VSS
Bcount count VSS V = (v(a,vss) > v(vdd,vss)/2) + (v(b,vss) > v(vdd,vss)/2) + (v(c,vss) > v(vdd,vss)/2)
Bzi zi VSS V = (v(count,vss) > 1.5 || (v(count,vss) > 0.5 && v(inner,vss) > v(vdd,vss)/2)) ? 0 : v(vdd,vss)
Bcore VSS core I = (v(zi,vss) - v(core,vss)) / 1k
Ccore core VSS 10f
Binner inner VSS V = v(vdd,vss) - v(core,vss)
By Y VSS V = v(vdd,vss) * {ylow} + v(inner,vss) * (1 - {ylow} - {yhigh})
Bz z VSS V = v(core,vss) + {zoffset}
.ends
