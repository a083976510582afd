# Case figures for the writers' tests, written by tests/cases/liberty/cases.tcl, not from a characterisation
# Leakage rises by 5 pW from state to state, scaled as the delays at the other corners
cell knv_maj3_1
corner typ_1p20V_25C
capacitance {A {rise 0.00210 fall 0.00215} B {rise 0.00220 fall 0.00225} C {rise 0.00230 fall 0.00235}}
leakage {{when !A&!B&!C&!Y power_pw 100.000} {when !A&!B&C&!Y power_pw 105.000} {when !A&B&!C&!Y power_pw 110.000} {when !A&B&C&Y power_pw 115.000} {when A&!B&!C&!Y power_pw 120.000} {when A&!B&C&Y power_pw 125.000} {when A&B&!C&Y power_pw 130.000} {when A&B&C&Y power_pw 135.000}}
transients 14
