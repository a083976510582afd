* knv_th23_1 sizing bench: delays at 5 fF with a 20 ps ramp, and Z under 5 uA in each hold state
* The run folder holds corner.spice (the .lib, .temp and the vdd parameter) and dut.spice (the cell).
.include corner.spice
.include dut.spice
.options num_threads=1
.param tramp=20p idis=5u

VDD vdd 0 {vdd}
XDUT a b c y vdd 0 knv_th23_1
CL y 0 5f

* Delays, 0 to 30 ns. Each 5 ns cycle asserts a first and a second input. The
* second raises Y (rise_SECOND_FIRST) and the first, de-asserted last, lowers it
* (fall_FIRST_CYCLE). The six cycles take the orders ab ac ba bc ca cb.
*
* Hold states, 30 to 81 ns. hold1: Y high with one input asserted, 5 uA pushed
* into Z. hold0: Y low with one input asserted, 5 uA pulled out of Z. Each
* disturbance lasts 5 ns.
VA a 0 PWL(0 0
+ 0.5n 0 {0.5n+tramp} {vdd}
+ 3.5n {vdd} {3.5n+tramp} 0
+ 5.5n 0 {5.5n+tramp} {vdd}
+ 8.5n {vdd} {8.5n+tramp} 0
+ 11.5n 0 {11.5n+tramp} {vdd}
+ 12.5n {vdd} {12.5n+tramp} 0
+ 21.5n 0 {21.5n+tramp} {vdd}
+ 22.5n {vdd} {22.5n+tramp} 0
+ 30.5n 0 {30.5n+tramp} {vdd}
+ 38n {vdd} {38n+tramp} 0
+ 48.5n 0 {48.5n+tramp} {vdd}
+ 49.5n {vdd} {49.5n+tramp} 0
+ 57.5n 0 {57.5n+tramp} {vdd}
+ 64n {vdd} {64n+tramp} 0
+ )
VB b 0 PWL(0 0
+ 1.5n 0 {1.5n+tramp} {vdd}
+ 2.5n {vdd} {2.5n+tramp} 0
+ 10.5n 0 {10.5n+tramp} {vdd}
+ 13.5n {vdd} {13.5n+tramp} 0
+ 15.5n 0 {15.5n+tramp} {vdd}
+ 18.5n {vdd} {18.5n+tramp} 0
+ 26.5n 0 {26.5n+tramp} {vdd}
+ 27.5n {vdd} {27.5n+tramp} 0
+ 30.5n 0 {30.5n+tramp} {vdd}
+ 31.5n {vdd} {31.5n+tramp} 0
+ 39.5n 0 {39.5n+tramp} {vdd}
+ 47n {vdd} {47n+tramp} 0
+ 65.5n 0 {65.5n+tramp} {vdd}
+ 72n {vdd} {72n+tramp} 0
+ )
VC c 0 PWL(0 0
+ 6.5n 0 {6.5n+tramp} {vdd}
+ 7.5n {vdd} {7.5n+tramp} 0
+ 16.5n 0 {16.5n+tramp} {vdd}
+ 17.5n {vdd} {17.5n+tramp} 0
+ 20.5n 0 {20.5n+tramp} {vdd}
+ 23.5n {vdd} {23.5n+tramp} 0
+ 25.5n 0 {25.5n+tramp} {vdd}
+ 28.5n {vdd} {28.5n+tramp} 0
+ 39.5n 0 {39.5n+tramp} {vdd}
+ 40.5n {vdd} {40.5n+tramp} 0
+ 48.5n 0 {48.5n+tramp} {vdd}
+ 56n {vdd} {56n+tramp} 0
+ 73.5n 0 {73.5n+tramp} {vdd}
+ 80n {vdd} {80n+tramp} 0
+ )
IDIS 0 xdut.z PWL(0 0
+ 32.5n 0 {32.5n+10p} {1*idis}
+ 37.5n {1*idis} {37.5n+10p} 0
+ 41.5n 0 {41.5n+10p} {1*idis}
+ 46.5n {1*idis} {46.5n+10p} 0
+ 50.5n 0 {50.5n+10p} {1*idis}
+ 55.5n {1*idis} {55.5n+10p} 0
+ 58.5n 0 {58.5n+10p} {-1*idis}
+ 63.5n {-1*idis} {63.5n+10p} 0
+ 66.5n 0 {66.5n+10p} {-1*idis}
+ 71.5n {-1*idis} {71.5n+10p} 0
+ 74.5n 0 {74.5n+10p} {-1*idis}
+ 79.5n {-1*idis} {79.5n+10p} 0
+ )
.meas tran rise_b_a trig v(b) val={vdd/2} rise=1 td=1.4n targ v(y) val={vdd/2} rise=1 td=1.4n
.meas tran fall_a_1 trig v(a) val={vdd/2} fall=1 td=3.4n targ v(y) val={vdd/2} fall=1 td=3.4n
.meas tran rise_c_a trig v(c) val={vdd/2} rise=1 td=6.4n targ v(y) val={vdd/2} rise=1 td=6.4n
.meas tran fall_a_2 trig v(a) val={vdd/2} fall=1 td=8.4n targ v(y) val={vdd/2} fall=1 td=8.4n
.meas tran rise_a_b trig v(a) val={vdd/2} rise=1 td=11.4n targ v(y) val={vdd/2} rise=1 td=11.4n
.meas tran fall_b_3 trig v(b) val={vdd/2} fall=1 td=13.4n targ v(y) val={vdd/2} fall=1 td=13.4n
.meas tran rise_c_b trig v(c) val={vdd/2} rise=1 td=16.4n targ v(y) val={vdd/2} rise=1 td=16.4n
.meas tran fall_b_4 trig v(b) val={vdd/2} fall=1 td=18.4n targ v(y) val={vdd/2} fall=1 td=18.4n
.meas tran rise_a_c trig v(a) val={vdd/2} rise=1 td=21.4n targ v(y) val={vdd/2} rise=1 td=21.4n
.meas tran fall_c_5 trig v(c) val={vdd/2} fall=1 td=23.4n targ v(y) val={vdd/2} fall=1 td=23.4n
.meas tran rise_b_c trig v(b) val={vdd/2} rise=1 td=26.4n targ v(y) val={vdd/2} rise=1 td=26.4n
.meas tran fall_c_6 trig v(c) val={vdd/2} fall=1 td=28.4n targ v(y) val={vdd/2} fall=1 td=28.4n
.meas tran z_hold1_a max v(xdut.z) from=32.5n to=37.5n
.meas tran y_hold1_a min v(y) from=32.5n to=37.5n
.meas tran z_hold1_b max v(xdut.z) from=41.5n to=46.5n
.meas tran y_hold1_b min v(y) from=41.5n to=46.5n
.meas tran z_hold1_c max v(xdut.z) from=50.5n to=55.5n
.meas tran y_hold1_c min v(y) from=50.5n to=55.5n
.meas tran z_hold0_a min v(xdut.z) from=58.5n to=63.5n
.meas tran y_hold0_a max v(y) from=58.5n to=63.5n
.meas tran z_hold0_b min v(xdut.z) from=66.5n to=71.5n
.meas tran y_hold0_b max v(y) from=66.5n to=71.5n
.meas tran z_hold0_c min v(xdut.z) from=74.5n to=79.5n
.meas tran y_hold0_c max v(y) from=74.5n to=79.5n

.tran 2p 81n
.end
