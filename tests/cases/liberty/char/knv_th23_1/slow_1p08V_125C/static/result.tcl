# Case figures for the writers' tests, not from a characterisation
cell knv_th23_1
corner slow_1p08V_125C
capacitance {A {rise 0.00336 fall 0.0035200000000000006} B {rise 0.004 fall 0.0038399999999999997} C {rise 0.00304 fall 0.0032}}
leakage {{when !A&!B&!C&!Y power_pw 327.680} {when !A&!B&C&!Y power_pw 356.352} {when !A&!B&C&Y power_pw 385.024} {when !A&B&!C&!Y power_pw 413.696} {when !A&B&!C&Y power_pw 442.368} {when !A&B&C&Y power_pw 471.040} {when A&!B&!C&!Y power_pw 499.712} {when A&!B&!C&Y power_pw 528.384} {when A&!B&C&Y power_pw 557.056} {when A&B&!C&Y power_pw 585.728} {when A&B&C&Y power_pw 614.400}}
transients 40
