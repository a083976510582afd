# Case figures for the writers' tests, not from a characterisation
cell knv_th23_1
corner typ_1p20V_25C
capacitance {A {rise 0.0021 fall 0.0022} B {rise 0.0025 fall 0.0024} C {rise 0.0019 fall 0.002}}
leakage {{when !A&!B&!C&!Y power_pw 80.000} {when !A&!B&C&!Y power_pw 87.000} {when !A&!B&C&Y power_pw 94.000} {when !A&B&!C&!Y power_pw 101.000} {when !A&B&!C&Y power_pw 108.000} {when !A&B&C&Y power_pw 115.000} {when A&!B&!C&!Y power_pw 122.000} {when A&!B&!C&Y power_pw 129.000} {when A&!B&C&Y power_pw 136.000} {when A&B&!C&Y power_pw 143.000} {when A&B&C&Y power_pw 150.000}}
transients 40
