* knv_th23_1 at the typical corner by hand: A rises alone from every input low, and Y stays low
.lib cornerMOSlv.lib mos_tt
.temp 25
.include dut.spice
.options num_threads=1

* A ramp of 31 ps, a slew of 18.6 ps from 20% to 80%
VDD vdd 0 1.2
VA a 0 PWL(0 0 0.2n 0 0.231n 1.2)
VB b 0 0
VC c 0 0
XDUT a b c y vdd 0 knv_th23_1
CL y 0 1f

.meas tran charge integ i(va) from=0.2n to=0.731n
.meas tran end find v(y) at=0.731n
.tran 1p 0.75n
.end
