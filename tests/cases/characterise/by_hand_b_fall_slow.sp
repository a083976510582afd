* knv_th23_1 at the typical corner by hand: B falls slowly from A low, B high, C low and Y high, into 23.4 fF
.lib cornerMOSlv.lib mos_tt
.temp 25
.include dut.spice
.options num_threads=1

* The operating point holds Y high. B then falls with a ramp of 4.179 ns,
* the largest slew of the grid, 2.5074 ns from 20% to 80%.
.ic v(y)=1.2
VDD vdd 0 1.2
VA a 0 0
VB b 0 PWL(0 1.2 0.2n 1.2 4.379n 0)
VC c 0 0
XDUT a b c y vdd 0 knv_th23_1
CL y 0 23.4f

.meas tran delay trig v(b) val=0.6 fall=1 targ v(y) val=0.6 fall=1
.meas tran transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
.meas tran charge integ i(vdd) from=0.2n to=6.2n
.meas tran end find v(y) at=6.2n
.tran 1p 6.3n
.end
