* knv_th34w2_1: the last input falling after a rest with Y high at the slow corner, D from A=0 B=0 C=0 D=1 and A from A=1 B=0 C=0 D=0
* The run folder holds dut.spice, the netlist of signoff extract.
* D falls from A=0 B=0 C=0 D=1 with a 174 ps slew and 23.4 fF, and A falls
* from A=1 B=0 C=0 D=0 with a 640.8 ps slew and 39 fF (20% to 80%).
.lib cornerMOSlv.lib mos_ss
.temp 125
.include dut.spice
.options num_threads=1 method=gear
.param rest=1n ramp_d={0.174n/0.6} ramp_a={0.6408n/0.6} step={0.174n/0.6/24}

VDD vdd 0 1.08

* A and D set Y, A falls, and D falls after the rest
XD ad 0 0 dd yd vdd 0 knv_th34w2_1
CD yd 0 23.4f
VAD ad 0 PWL(0 0 0.1n 0 0.15n 1.08 {0.2n+rest} 1.08 {0.25n+rest} 0)
VDD_D dd 0 PWL(0 0 {0.15n+0.5*rest} 0 {0.2n+0.5*rest} 1.08 {0.25n+2*rest} 1.08 {0.25n+2*rest+ramp_d} 0)

* A and B set Y, B falls, and A falls after the rest
XA aa ba 0 0 ya vdd 0 knv_th34w2_1
CA ya 0 39f
VBA ba 0 PWL(0 0 0.1n 0 0.15n 1.08 {0.2n+rest} 1.08 {0.25n+rest} 0)
VAA aa 0 PWL(0 0 {0.15n+0.5*rest} 0 {0.2n+0.5*rest} 1.08 {0.25n+2*rest} 1.08 {0.25n+2*rest+ramp_a} 0)

* Breakpoints a step apart from the falling edges to the end of the run bound the time step there
VGRID grid 0 PULSE(0 1 {0.25n+2*rest} {step} {step} {step} {4*step} 64)

.control
set numdgt=6
foreach rest 1e-9 5e-9 2e-8 1e-7 1e-6 1e-5 1e-4
  alterparam rest = $rest
  reset
  let edge = 0.25e-9 + 2 * $rest
  let stop = edge + 3e-9
  let largest = $rest / 20
  tran 10p $&stop 0 $&largest
  meas tran delay_d trig v(dd) val=0.54 fall=1 td=$&edge targ v(yd) val=0.54 fall=1 td=$&edge
  meas tran transition_d trig v(yd) val=0.864 fall=1 td=$&edge targ v(yd) val=0.216 fall=1 td=$&edge
  meas tran delay_a trig v(aa) val=0.54 fall=1 td=$&edge targ v(ya) val=0.54 fall=1 td=$&edge
  meas tran transition_a trig v(ya) val=0.864 fall=1 td=$&edge targ v(ya) val=0.216 fall=1 td=$&edge
  echo settle pin = D rest = $rest s delay = $&delay_d s transition = $&transition_d s
  echo settle pin = A rest = $rest s delay = $&delay_a s transition = $&transition_a s
  destroy all
end
.endc
.end
