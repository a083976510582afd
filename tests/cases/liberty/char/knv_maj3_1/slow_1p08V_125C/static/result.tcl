# Case figures for the writers' tests, written by tests/cases/liberty/cases.tcl, not from a characterisation
# Leakage rises by 5 pW from state to state, scaled as the delays at the other corners
cell knv_maj3_1
corner slow_1p08V_125C
capacitance {A {rise 0.00315 fall 0.00323} B {rise 0.00330 fall 0.00338} C {rise 0.00345 fall 0.00353}}
leakage {{when !A&!B&!C&!Y power_pw 150.000} {when !A&!B&C&!Y power_pw 157.500} {when !A&B&!C&!Y power_pw 165.000} {when !A&B&C&Y power_pw 172.500} {when A&!B&!C&!Y power_pw 180.000} {when A&!B&C&Y power_pw 187.500} {when A&B&!C&Y power_pw 195.000} {when A&B&C&Y power_pw 202.500}}
transients 14
