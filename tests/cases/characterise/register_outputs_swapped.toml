# The register bit with its outputs out of the model's order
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
ports = "D0 D1 KI RST KO Q0 Q1 VDD VSS"
legal = "!(D0 & D1)"

[[cell]]
name = "knv_tap_1"
ports = "VDD VSS"
