# Case figures for the writers' tests, not from a characterisation
cell knv_th22n_1
corner typ_1p20V_25C
capacitance {A {rise 0.0041 fall 0.0042} B {rise 0.0046 fall 0.0045} RST {rise 0.0024 fall 0.0026}}
leakage {{when !A&!B&!RST&!Y power_pw 100.000} {when !A&!B&RST&!Y power_pw 105.000} {when !A&B&!RST&!Y power_pw 110.000} {when !A&B&!RST&Y power_pw 115.000} {when !A&B&RST&!Y power_pw 120.000} {when A&!B&!RST&!Y power_pw 125.000} {when A&!B&!RST&Y power_pw 130.000} {when A&!B&RST&!Y power_pw 135.000} {when A&B&!RST&Y power_pw 140.000} {when A&B&RST&!Y power_pw 145.000}}
transients 16
