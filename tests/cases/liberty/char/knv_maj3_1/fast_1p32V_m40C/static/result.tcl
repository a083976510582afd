# Case figures for the writers' tests, written by tests/cases/liberty/cases.tcl, not from a characterisation
# Leakage rises by 5 pW from state to state, scaled as the delays at the other corners
cell knv_maj3_1
corner fast_1p32V_m40C
capacitance {A {rise 0.00147 fall 0.00150} B {rise 0.00154 fall 0.00158} C {rise 0.00161 fall 0.00164}}
leakage {{when !A&!B&!C&!Y power_pw 70.000} {when !A&!B&C&!Y power_pw 73.500} {when !A&B&!C&!Y power_pw 77.000} {when !A&B&C&Y power_pw 80.500} {when A&!B&!C&!Y power_pw 84.000} {when A&!B&C&Y power_pw 87.500} {when A&B&!C&Y power_pw 91.000} {when A&B&C&Y power_pw 94.500}}
transients 14
