# Cells of the writers' tests: the gate with its case results, a tap and a fill
[library]
cells = ["knv_th23_1", "knv_tap_1", "knv_fill_1"]
tap = "knv_tap_1"

[[cell]]
name = "knv_th23_1"
ports = "A B C Y VDD VSS"

[[cell]]
name = "knv_tap_1"
ports = "VDD VSS"

[[cell]]
name = "knv_fill_1"
ports = "VDD VSS"
