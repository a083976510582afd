# Case figures for the writers' tests, written by tests/cases/liberty/cases.tcl, not from a characterisation
# Leakage rises by 5 pW from state to state, scaled as the delays at the other corners
cell knv_regtmr_1
corner slow_1p08V_125C
capacitance {D0 {rise 0.00315 fall 0.00323} D1 {rise 0.00330 fall 0.00338} KI {rise 0.00345 fall 0.00353} RST {rise 0.00360 fall 0.00368}}
leakage {{when !D0&!D1&!KI&!RST&!Q0&!Q1 power_pw 150.000} {when !D0&!D1&!KI&RST&!Q0&!Q1 power_pw 157.500} {when !D0&!D1&KI&!RST&!Q0&!Q1 power_pw 165.000} {when !D0&!D1&KI&!RST&!Q0&Q1 power_pw 172.500} {when !D0&!D1&KI&!RST&Q0&!Q1 power_pw 180.000} {when !D0&!D1&KI&RST&!Q0&!Q1 power_pw 187.500} {when !D0&D1&!KI&!RST&!Q0&!Q1 power_pw 195.000} {when !D0&D1&!KI&!RST&!Q0&Q1 power_pw 202.500} {when !D0&D1&!KI&RST&!Q0&!Q1 power_pw 210.000} {when !D0&D1&KI&!RST&!Q0&Q1 power_pw 217.500} {when !D0&D1&KI&RST&!Q0&!Q1 power_pw 225.000} {when D0&!D1&!KI&!RST&!Q0&!Q1 power_pw 232.500} {when D0&!D1&!KI&!RST&Q0&!Q1 power_pw 240.000} {when D0&!D1&!KI&RST&!Q0&!Q1 power_pw 247.500} {when D0&!D1&KI&!RST&Q0&!Q1 power_pw 255.000} {when D0&!D1&KI&RST&!Q0&!Q1 power_pw 262.500}}
transients 24
