# Case figures for the writers' tests, not from a characterisation
cell knv_th23_1
corner fast_1p32V_m40C
capacitance {A {rise 0.0014699999999999997 fall 0.00154} B {rise 0.0017499999999999998 fall 0.0016799999999999999} C {rise 0.00133 fall 0.0014}}
leakage {{when !A&!B&!C&!Y power_pw 27.440} {when !A&!B&C&!Y power_pw 29.841} {when !A&!B&C&Y power_pw 32.242} {when !A&B&!C&!Y power_pw 34.643} {when !A&B&!C&Y power_pw 37.044} {when !A&B&C&Y power_pw 39.445} {when A&!B&!C&!Y power_pw 41.846} {when A&!B&!C&Y power_pw 44.247} {when A&!B&C&Y power_pw 46.648} {when A&B&!C&Y power_pw 49.049} {when A&B&C&Y power_pw 51.450}}
transients 40
