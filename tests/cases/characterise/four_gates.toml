# The four threshold gates with a tap, for the characteriser's targets
name = "knevra"

[library]
cells = ["knv_th23_1", "knv_th22_1", "knv_th22n_1", "knv_th34w2_1", "knv_tap_1"]
tap = "knv_tap_1"

[[cell]]
name = "knv_th23_1"
ports = "A B C Y VDD VSS"

[[cell]]
name = "knv_th22_1"
ports = "A B Y VDD VSS"

[[cell]]
name = "knv_th22n_1"
ports = "A B RST Y VDD VSS"

[[cell]]
name = "knv_th34w2_1"
ports = "A B C D Y VDD VSS"

[[cell]]
name = "knv_tap_1"
ports = "VDD VSS"
