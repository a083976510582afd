# Case figures for the writers' tests, written by tests/cases/liberty/cases.tcl, not from a characterisation
# Leakage rises by 5 pW from state to state, scaled as the delays at the other corners
cell knv_regtmr_1
corner fast_1p32V_m40C
capacitance {D0 {rise 0.00147 fall 0.00150} D1 {rise 0.00154 fall 0.00158} KI {rise 0.00161 fall 0.00164} RST {rise 0.00168 fall 0.00172}}
leakage {{when !D0&!D1&!KI&!RST&!Q0&!Q1 power_pw 70.000} {when !D0&!D1&!KI&RST&!Q0&!Q1 power_pw 73.500} {when !D0&!D1&KI&!RST&!Q0&!Q1 power_pw 77.000} {when !D0&!D1&KI&!RST&!Q0&Q1 power_pw 80.500} {when !D0&!D1&KI&!RST&Q0&!Q1 power_pw 84.000} {when !D0&!D1&KI&RST&!Q0&!Q1 power_pw 87.500} {when !D0&D1&!KI&!RST&!Q0&!Q1 power_pw 91.000} {when !D0&D1&!KI&!RST&!Q0&Q1 power_pw 94.500} {when !D0&D1&!KI&RST&!Q0&!Q1 power_pw 98.000} {when !D0&D1&KI&!RST&!Q0&Q1 power_pw 101.500} {when !D0&D1&KI&RST&!Q0&!Q1 power_pw 105.000} {when D0&!D1&!KI&!RST&!Q0&!Q1 power_pw 108.500} {when D0&!D1&!KI&!RST&Q0&!Q1 power_pw 112.000} {when D0&!D1&!KI&RST&!Q0&!Q1 power_pw 115.500} {when D0&!D1&KI&!RST&Q0&!Q1 power_pw 119.000} {when D0&!D1&KI&RST&!Q0&!Q1 power_pw 122.500}}
transients 24
