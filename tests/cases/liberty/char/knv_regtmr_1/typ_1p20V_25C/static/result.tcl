# Case figures for the writers' tests, written by tests/cases/liberty/cases.tcl, not from a characterisation
# Leakage rises by 5 pW from state to state, scaled as the delays at the other corners
cell knv_regtmr_1
corner typ_1p20V_25C
capacitance {D0 {rise 0.00210 fall 0.00215} D1 {rise 0.00220 fall 0.00225} KI {rise 0.00230 fall 0.00235} RST {rise 0.00240 fall 0.00245}}
leakage {{when !D0&!D1&!KI&!RST&!Q0&!Q1 power_pw 100.000} {when !D0&!D1&!KI&RST&!Q0&!Q1 power_pw 105.000} {when !D0&!D1&KI&!RST&!Q0&!Q1 power_pw 110.000} {when !D0&!D1&KI&!RST&!Q0&Q1 power_pw 115.000} {when !D0&!D1&KI&!RST&Q0&!Q1 power_pw 120.000} {when !D0&!D1&KI&RST&!Q0&!Q1 power_pw 125.000} {when !D0&D1&!KI&!RST&!Q0&!Q1 power_pw 130.000} {when !D0&D1&!KI&!RST&!Q0&Q1 power_pw 135.000} {when !D0&D1&!KI&RST&!Q0&!Q1 power_pw 140.000} {when !D0&D1&KI&!RST&!Q0&Q1 power_pw 145.000} {when !D0&D1&KI&RST&!Q0&!Q1 power_pw 150.000} {when D0&!D1&!KI&!RST&!Q0&!Q1 power_pw 155.000} {when D0&!D1&!KI&!RST&Q0&!Q1 power_pw 160.000} {when D0&!D1&!KI&RST&!Q0&!Q1 power_pw 165.000} {when D0&!D1&KI&!RST&Q0&!Q1 power_pw 170.000} {when D0&!D1&KI&RST&!Q0&!Q1 power_pw 175.000}}
transients 24
