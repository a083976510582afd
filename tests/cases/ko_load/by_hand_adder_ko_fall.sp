* knv_regtmr_1 at the typical corner by hand: D0 rises from D0 low, D1 low, KI high, RST low and Q NULL, and KO falls into 4.05 fF while Q0 and Q1 carry 12.13 fF each
.lib cornerMOSlv.lib mos_tt
.temp 25
.include dut.spice
.options num_threads=1 method=gear

* The operating point holds every copy low. D0 then rises with a ramp of
* 31 ps, a slew of 18.6 ps from 20% to 80%.
.ic v(xdut.q0a)=0 v(xdut.q0b)=0 v(xdut.q0c)=0 v(xdut.q1a)=0 v(xdut.q1b)=0 v(xdut.q1c)=0
VDD vdd 0 1.2
VD0 d0 0 PWL(0 0 0.2n 0 0.231n 1.2)
VD1 d1 0 0
VKI ki 0 1.2
VRST rst 0 0
XDUT d0 d1 ki rst q0 q1 ko vdd 0 knv_regtmr_1

* Loads of the adder: a TH23 and a TH34W2 input on each rail, a TH22 input on KO
CQ0 q0 0 12.13f
CQ1 q1 0 12.13f
CKO ko 0 4.05f

.meas tran delay trig v(d0) val=0.6 rise=1 targ v(ko) val=0.6 fall=1
.meas tran transition trig v(ko) val=0.96 fall=1 targ v(ko) val=0.24 fall=1
.meas tran end find v(ko) at=1.6n
.tran 1p 1.65n
.end
