# The gates, the voter and the register bit with a tap, for the characteriser's targets
name = "knevra"

[library]
cells = ["knv_th22n_1", "knv_maj3_1", "knv_regtmr_1", "knv_tap_1"]
tap = "knv_tap_1"

[[cell]]
name = "knv_th22n_1"
ports = "A B RST Y VDD VSS"

[[cell]]
name = "knv_maj3_1"
ports = "A B C Y VDD VSS"

[[cell]]
name = "knv_regtmr_1"
ports = "D0 D1 KI RST Q0 Q1 KO VDD VSS"
legal = "!(D0 & D1)"

[[cell]]
name = "knv_tap_1"
ports = "VDD VSS"
