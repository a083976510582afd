* knv_th23_1: B falling after a rest in A=0 B=1 C=0 with Y high, slew 174 ps, 1 fF, typical corner, with the hold0 nodes p3 and p4 at the edge
* The run folder holds dut.spice, the netlist of signoff extract.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include dut.spice
.options num_threads=1 method=gear
.param rest=1n ramp={0.174n/0.6} step={ramp/24}

VDD vdd 0 1.2
XDUT a b 0 y vdd 0 knv_th23_1
CL y 0 1f

* A and B set Y, A falls, and B falls after the rest
VA a 0 PWL(0 0 0.1n 0 0.15n 1.2 {0.2n+rest} 1.2 {0.25n+rest} 0)
VB b 0 PWL(0 0 {0.15n+0.5*rest} 0 {0.2n+0.5*rest} 1.2 {0.25n+2*rest} 1.2 {0.25n+2*rest+ramp} 0)

* Breakpoints a step apart from the edge of B to the end of the run bound the time step there
VGRID grid 0 PULSE(0 1 {0.25n+2*rest} {step} {step} {step} {4*step} 32)

.control
set numdgt=6
foreach rest 1e-9 5e-9 2e-8 1e-7 1e-6 1e-5 1e-4
  alterparam rest = $rest
  reset
  let edge = 0.25e-9 + 2 * $rest
  let stop = edge + 1.5e-9
  let largest = $rest / 20
  tran 10p $&stop 0 $&largest
  meas tran delay trig v(b) val=0.6 fall=1 td=$&edge targ v(y) val=0.6 fall=1 td=$&edge
  meas tran transition trig v(y) val=0.96 fall=1 td=$&edge targ v(y) val=0.24 fall=1 td=$&edge
  meas tran p3 find v(xdut.p3) at=$&edge
  meas tran p4 find v(xdut.p4) at=$&edge
  echo settle rest = $rest s delay = $&delay s transition = $&transition s p3 = $&p3 V p4 = $&p4 V
  destroy all
end
.endc
.end
