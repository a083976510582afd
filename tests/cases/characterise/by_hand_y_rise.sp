* knv_th23_1 at the typical corner by hand: A rises from A low, B high, C low and Y low, and Y rises into 23.4 fF
.lib cornerMOSlv.lib mos_tt
.temp 25
.include dut.spice
.options num_threads=1

* The operating point holds Y low. A then rises with a ramp of 31 ps, a
* slew of 18.6 ps from 20% to 80%.
.ic v(y)=0
VDD vdd 0 1.2
VA a 0 PWL(0 0 0.2n 0 0.231n 1.2)
VB b 0 1.2
VC c 0 0
XDUT a b c y vdd 0 knv_th23_1
CL y 0 23.4f

.meas tran delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
.meas tran transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
.meas tran charge integ i(vdd) from=0.2n to=1.6n
.meas tran end find v(y) at=1.6n
.tran 1p 1.65n
.end
