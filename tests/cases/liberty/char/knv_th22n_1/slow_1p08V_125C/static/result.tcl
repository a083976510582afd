# Case figures for the writers' tests, not from a characterisation
cell knv_th22n_1
corner slow_1p08V_125C
capacitance {A {rise 0.0062 fall 0.0063} B {rise 0.0069 fall 0.0067} RST {rise 0.0036 fall 0.0039}}
leakage {{when !A&!B&!RST&!Y power_pw 150.000} {when !A&!B&RST&!Y power_pw 157.500} {when !A&B&!RST&!Y power_pw 165.000} {when !A&B&!RST&Y power_pw 172.500} {when !A&B&RST&!Y power_pw 180.000} {when A&!B&!RST&!Y power_pw 187.500} {when A&!B&!RST&Y power_pw 195.000} {when A&!B&RST&!Y power_pw 202.500} {when A&B&!RST&Y power_pw 210.000} {when A&B&RST&!Y power_pw 217.500}}
transients 16
