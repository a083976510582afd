* knv_th34w2_1 at the fast corner by hand: supply current 1 ms after A and D rise, with Y high
.lib cornerMOSlv.lib mos_ff
.temp -40
.include dut.spice
.options num_threads=1 method=gear

* A rises, then D once A has settled, and both stay high
VDD vdd 0 1.32
VA a 0 PWL(0 0 0.1n 0 0.15n 1.32)
VB b 0 0
VC c 0 0
VD d 0 PWL(0 0 100.00015u 0 100.0002u 1.32)
XDUT a b c d y vdd 0 knv_th34w2_1
CL y 0 1f

.meas tran current find i(vdd) at=1100.0002u
.meas tran level find v(y) at=1100.0002u
.tran 1n 1100.001u 0 10u
.end
