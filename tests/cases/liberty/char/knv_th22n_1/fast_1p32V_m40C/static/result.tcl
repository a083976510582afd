# Case figures for the writers' tests, not from a characterisation
cell knv_th22n_1
corner fast_1p32V_m40C
capacitance {A {rise 0.0029 fall 0.0029} B {rise 0.0032 fall 0.0031} RST {rise 0.0017 fall 0.0018}}
leakage {{when !A&!B&!RST&!Y power_pw 70.000} {when !A&!B&RST&!Y power_pw 73.500} {when !A&B&!RST&!Y power_pw 77.000} {when !A&B&!RST&Y power_pw 80.500} {when !A&B&RST&!Y power_pw 84.000} {when A&!B&!RST&!Y power_pw 87.500} {when A&!B&!RST&Y power_pw 91.000} {when A&!B&RST&!Y power_pw 94.500} {when A&B&!RST&Y power_pw 98.000} {when A&B&RST&!Y power_pw 101.500}}
transients 16
